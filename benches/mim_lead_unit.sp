mim_lead_unit: capacitance of one MIM unit of the OTA's lead (14.7 um square), in a small array of four and two units
* measured as benches/mim_unit.sp measures the filter's unit: c1 driven, c2 and vss at AC ground
xdut c1 c2 0 mim_u14p7_4_2
vc1 c1 0 dc 0 ac 1
vc2 c2 0 0
.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_ff = -1e15*imag(i(vc1))/(2*pi*1e6)/4
print unit_ff
.endc
.end
