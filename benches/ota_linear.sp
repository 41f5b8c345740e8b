ota_linear: large-signal transconductance of ota_deg at +-100 mV of differential input, 2.7 uA a tail
* The output is held at vdd/2 and the inputs move apart about vdd/2. The figure is the chord
* transconductance from 0 to +100 mV and from 0 to -100 mV, the smaller of the two, against the
* small-signal gm_eff at 0: 100 (chord / gm_eff - 1).
vdd vdd 0 {vdd}
xdut inp inn out ta tb vcasc vdd 0 ota_deg
xrep vcasc vcasc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=15 nf=1 m=2 mult=2
irep vcasc 0 2.7u
ita ta 0 2.7u
itb tb 0 2.7u
vcm cm 0 {vdd/2}
vdiff diff 0 0 ac 1
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
vout out 0 {vdd/2}
.control
set num_threads=1
ac lin 1 1k 1k
let gm0 = real(i(vout))
dc vdiff -0.1 0.1 0.1
let up = (i(vout)[2] - i(vout)[1])/0.1
let down = (i(vout)[1] - i(vout)[0])/0.1
echo "chords: $&up S from 0 to +100 mV, $&down S from -100 mV to 0, gm_eff $&ac1.gm0 S"
let chord = up
if down < up
  let chord = down
end
let gm_chord_pct = 100*(chord/ac1.gm0 - 1)
print gm_chord_pct
.endc
.end
