mirror_load: current mismatch of the OTA's PMOS load mirror (20/8 a device, four 5/8 fingers) at 2.5 uA
* The reference is a diode (dr tied to g) fed 2.5 uA; the output's drain is held at the diode's voltage,
* as the OTA holds it at balance, so the two devices differ only by their mismatch draws.
* The output current flows through vmeas into the VCVS that copies V(g).
vdd vdd 0 {vdd}
xdut g vdd g d1 vdd mirror_pfet_w5l8_4to4
iref g 0 2.5u
vmeas d1 d1x 0
ed1 d1x 0 g 0 1
.control
set num_threads=1
op
let mismatch_pct = 100*(i(vmeas)/2.5e-6 - 1)
echo "operating point: V(g) = $&v(g) V, I(d1) = $&i(vmeas) A"
print mismatch_pct
.endc
.end
