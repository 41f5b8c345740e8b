mirror_load_w3l6: current mismatch of the OTA's PMOS load mirror (two 3/6 fingers a device) at 2.7 uA
* The reference is a diode (dr tied to g) fed 2.7 uA; the output's drain is held at the diode's voltage,
* as the OTA holds it at balance, so the two devices differ only by their mismatch draws.
* The output current flows through vmeas into the VCVS that copies V(g).
vdd vdd 0 {vdd}
xdut g vdd g d1 vdd mirror_pfet_w3l6_2to2
iref g 0 2.7u
vmeas d1 d1x 0
ed1 d1x 0 g 0 1
.control
set num_threads=1
op
let mismatch_pct = 100*(i(vmeas)/2.7e-6 - 1)
echo "operating point: V(g) = $&v(g) V, I(d1) = $&i(vmeas) A"
print mismatch_pct
.endc
.end
