pair_gm: transconductance of the 60/2 split-source pair at 2.5 uA a side
* The sources are joined here (R = 0 of ota_deg), so the two sinks make one 5 uA tail and the
* differential gm, d(Ida - Idb)/d(Vga - Vgb), equals one device's gm at 2.5 uA.
xdut ga gb da db s s 0 pair_abba_w60l2_split
vga ga 0 {vdd/2} ac 0.5
vgb gb 0 {vdd/2} ac 0.5 180
vda da 0 2.0
vdb db 0 2.0
ita s 0 2.5u
itb s 0 2.5u
.control
set num_threads=1
* 1 Hz: the extracted capacitances, a few fF, add nothing to the conductance there.
ac lin 1 1 1
* A source's current is positive into its + terminal, so a drain current is -i(vd).
let gm_us = 1e6*real(i(vdb) - i(vda))
print gm_us
.endc
.end
