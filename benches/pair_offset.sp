pair_offset: input-referred offset of the 60/2 split-source pair at 2.5 uA a side
* Each source has its own ideal 2.5 uA sink, so the drain currents are equal whatever the gates do.
* The offset is the gate difference at which the two sources sit at one voltage: there the
* degeneration resistor of ota_deg, between sa and sb, carries no current.
xdut ga gb da db sa sb 0 pair_abba_w60l2_split
vga ga 0 {vdd/2}
vda da 0 2.0
vdb db 0 2.0
ita sa 0 2.5u
itb sb 0 2.5u
* gb rises when sb is below sa, and sb follows gb (a source follower, 0.76 V/V at tt on the 20/2 pair), so the loop
* is negative; at 1e5 V/V its transmission was 7.6e4 there. The AC check below measures it each run.
vinj inj 0 0 ac 1
bgb gb 0 v = {vdd/2} + 1e5*(v(sa) - v(sb)) + v(inj)
.control
set num_threads=1
op
let offset_mv = 1000*(v(gb) - v(ga))
echo "operating point: V(sa) = $&v(sa) V, V(gb) = $&v(gb) V"
* Closed loop, V(gb)/V(inj) = 1/(1+T): a positive ratio under 1e-3 is a negative loop with T > 999.
ac lin 1 1 1
let loop_ratio = real(v(gb))
echo "loop: V(gb)/V(inj) = $&loop_ratio"
if loop_ratio > 0 and loop_ratio < 1e-3
  setplot op1
  print offset_mv
else
  echo "loop check failed: no offset printed"
end
.endc
.end
