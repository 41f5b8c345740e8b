mim_unit: capacitance of one MIM unit of the filter's array (12.06 um square), in a small array of four and two units
* c1 (four units) is driven at 1 MHz; c2 and vss stand at AC ground, so the figure is all that c1
* carries: the four units, their wiring to ground and their coupling to c2, a quarter each.
xdut c1 c2 0 mim_u12p06_4_2
vc1 c1 0 dc 0 ac 1
vc2 c2 0 0
.control
set num_threads=1
ac lin 1 1meg 1meg
* The source's current is positive into its + end, so a capacitor's charging current reads -j w C.
let unit_ff = -1e15*imag(i(vc1))/(2*pi*1e6)/4
print unit_ff
.endc
.end
