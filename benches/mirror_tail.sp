mirror_tail: ratio error between two outputs of the tail mirror (reference 12/8, eight outputs of 12/8)
* The reference is a diode (dr tied to g) fed 2.5 uA; every output's drain is held at the diode's
* voltage. d1 and d2 stand for the two tails of one OTA (one a source of the degenerated pair), whose
* difference through the degeneration is an input offset (design review R5).
vdd vdd 0 {vdd}
xdut g 0 g d1 d2 d3 d4 d5 d6 d7 d8 0 mirror_nfet_w6l8_2to8x2
iref vdd g 2.5u
vm1 d1x d1 0
vm2 d2x d2 0
ed1 d1x 0 g 0 1
ed2 d2x 0 g 0 1
ed3 d3 0 g 0 1
ed4 d4 0 g 0 1
ed5 d5 0 g 0 1
ed6 d6 0 g 0 1
ed7 d7 0 g 0 1
ed8 d8 0 g 0 1
.control
set num_threads=1
op
* vm1 and vm2 carry the drain currents from the VCVS into the drains: positive into their + ends.
let pair_ratio_err_pct = 100*(i(vm1)/i(vm2) - 1)
echo "operating point: V(g) = $&v(g) V, I(d1) = $&i(vm1) A, I(d2) = $&i(vm2) A"
print pair_ratio_err_pct
.endc
.end
