ota_offset: input-referred offset of ota_deg, 2.7 uA a tail, output held at vdd/2
* With both inputs at vdd/2 the OTA pushes I_out into the held output; the offset is the differential
* input that would cancel it, I_out / gm_eff, with gm_eff at 1 kHz of the same sample.
vdd vdd 0 {vdd}
xdut inp inn out ta tb vcasc vdd 0 ota_deg
xrep vcasc vcasc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=15 nf=1 m=2 mult=2
irep vcasc 0 2.7u
ita ta 0 2.7u
itb tb 0 2.7u
vinp inp 0 {vdd/2} ac 0.5
vinn inn 0 {vdd/2} ac -0.5
vout out 0 {vdd/2}
.control
set num_threads=1
op
let iout = i(vout)
ac lin 1 1k 1k
let offset_mv = 1e3*op1.iout/real(i(vout))
print offset_mv
.endc
.end
