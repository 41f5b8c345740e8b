ota_small: small-signal figures of ota_deg at the design current, 2.7 uA a tail
* Tails are bench sinks; vcasc comes from the cascode replica (a diode of the load's width and 2.5
* times its length) fed as one more tail would be. Inputs and output sit at vdd/2, as in the filter.
vdd vdd 0 {vdd}
xdut inp inn out ta tb vcasc vdd 0 ota_deg
xrep vcasc vcasc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=15 nf=1 m=2 mult=2
irep vcasc 0 2.7u
ita ta 0 2.7u
itb tb 0 2.7u
vinp inp 0 {vdd/2} ac 0.5
vinn inn 0 {vdd/2} ac -0.5
vout out 0 {vdd/2} ac 0
.control
set num_threads=1
op
echo "operating point: V(vcasc) = $&v(vcasc) V, V(ta) = $&v(ta) V, I(out) = $&i(vout) A"

* transconductance at 1 kHz and 455 kHz, output at AC ground; i(vout) is the current the OTA pushes
* into the held output
ac lin 1 1k 1k
let gm_eff_us = 1e6*real(i(vout))
ac lin 1 455k 455k
let gm_455k_us = 1e6*mag(i(vout))
let phase_455k_deg = 180/pi*cph(i(vout))

* output conductance, and A0 = gm_eff / g_out
alter vinp ac = 0
alter vinn ac = 0
alter vout ac = 1
ac lin 1 1k 1k
let g_out_ns = -1e9*real(i(vout))
let a0_db = 20*log10(1e3*ac1.gm_eff_us/g_out_ns)
ac lin 1 455k 455k
let c_out_ff = -1e15*imag(i(vout))/(2*pi*455e3)

* input capacitance of one input, the other input and the output held
alter vout ac = 0
alter vinp ac = 1
ac lin 1 455k 455k
let c_in_ff = -1e15*imag(i(vinp))/(2*pi*455e3)

* the figures into the last plot, where print finds them
let gm_eff_us = ac1.gm_eff_us
let gm_455k_us = ac2.gm_455k_us
let phase_455k_deg = ac2.phase_455k_deg
let g_out_ns = ac3.g_out_ns
let a0_db = ac3.a0_db
let c_out_ff = ac4.c_out_ff
print gm_eff_us gm_455k_us phase_455k_deg g_out_ns a0_db c_out_ff c_in_ff
.endc
.end
