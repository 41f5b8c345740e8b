ota_margin: saturation margins of every device of ota_deg at the ends of the tail-current range
* 1.2 and 8.6 uA a tail (and into the replica). Each operating point lists every MOSFET's vds, vdsat
* and vgs; benches/margin.py reads the lists and prints the least |vds| - |vdsat|.
vdd vdd 0 {vdd}
xdut inp inn out ta tb vcasc vdd 0 ota_deg
xrep vcasc vcasc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=15 nf=1 m=2 mult=2
irep vcasc 0 1.2u
ita ta 0 1.2u
itb tb 0 1.2u
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vout out 0 {vdd/2}
.control
set num_threads=1
op
echo "margins at 1.2 uA"
show m : vds vdsat vgs
alter irep dc = 8.6u
alter ita dc = 8.6u
alter itb dc = 8.6u
op
echo "margins at 8.6 uA"
show m : vds vdsat vgs
.endc
.end
