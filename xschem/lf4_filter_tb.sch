v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lf4_filter.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -140 -80 0 0 {name=l_in_140_80 lab=in}
C {lab_pin.sym} 140 -80 0 0 {name=l_out_140_80 lab=out}
C {lab_pin.sym} -140 -20 0 0 {name=l_t0_140_20 lab=t0}
C {lab_pin.sym} -140 0 0 0 {name=l_t1_140_0 lab=t1}
C {lab_pin.sym} -140 20 0 0 {name=l_t2_140_20 lab=t2}
C {lab_pin.sym} -140 40 0 0 {name=l_t3_140_40 lab=t3}
C {lab_pin.sym} -140 60 0 0 {name=l_t4_140_60 lab=t4}
C {lab_pin.sym} 0 -140 0 0 {name=l_vdd_0_140 lab=vdd}
C {lab_pin.sym} 0 140 0 0 {name=l_0_0_140 lab=0}
C {vsource.sym} -400 300 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=l_vdd_400_270 lab=vdd}
C {lab_pin.sym} -400 330 0 0 {name=l_0_400_330 lab=0}
C {vsource.sym} -520 300 0 0 {name=vin value="\{vdd/2\} ac 1" savecurrent=false}
C {lab_pin.sym} -520 270 0 0 {name=l_in_520_270 lab=in}
C {lab_pin.sym} -520 330 0 0 {name=l_0_520_330 lab=0}
C {vsource.sym} -640 300 0 0 {name=vt0 value="0" savecurrent=false}
C {lab_pin.sym} -640 270 0 0 {name=l_t0_640_270 lab=t0}
C {lab_pin.sym} -640 330 0 0 {name=l_0_640_330 lab=0}
C {vsource.sym} -760 300 0 0 {name=vt1 value="0" savecurrent=false}
C {lab_pin.sym} -760 270 0 0 {name=l_t1_760_270 lab=t1}
C {lab_pin.sym} -760 330 0 0 {name=l_0_760_330 lab=0}
C {vsource.sym} -880 300 0 0 {name=vt2 value="0" savecurrent=false}
C {lab_pin.sym} -880 270 0 0 {name=l_t2_880_270 lab=t2}
C {lab_pin.sym} -880 330 0 0 {name=l_0_880_330 lab=0}
C {vsource.sym} -1000 300 0 0 {name=vt3 value="0" savecurrent=false}
C {lab_pin.sym} -1000 270 0 0 {name=l_t3_1000_270 lab=t3}
C {lab_pin.sym} -1000 330 0 0 {name=l_0_1000_330 lab=0}
C {vsource.sym} -1120 300 0 0 {name=vt4 value="0" savecurrent=false}
C {lab_pin.sym} -1120 270 0 0 {name=l_t4_1120_270 lab=t4}
C {lab_pin.sym} -1120 330 0 0 {name=l_0_1120_330 lab=0}
C {capa.sym} 400 300 0 0 {name=cload m=1 value=0.5p}
C {lab_pin.sym} 400 270 0 0 {name=l_out_400_270 lab=out}
C {lab_pin.sym} 400 330 0 0 {name=l_0_400_330 lab=0}
C {code_shown.sym} -400 -500 0 0 {name=search only_toplevel=false value=".control
set num_threads=1
op
let high = v(vdd)
setplot const
let high = op1.high
let code = 0
let weight = 0
let trial = 0
let next = 0
let k = 0
let fc = 0
let fc_code = 0
let fc_next = 0
let fc_code0 = 0
let fc_code31 = 0
let error = 0
* trim: five decisions on the coarse sweep
let const.code = 0
let const.weight = 16
while const.weight >= 1
  let const.trial = const.code + const.weight
  let bit = floor(const.trial/1) - 2*floor(const.trial/2)
  let drive = const.high*bit
  alter vt0 dc = $&drive
  let bit = floor(const.trial/2) - 2*floor(const.trial/4)
  let drive = const.high*bit
  alter vt1 dc = $&drive
  let bit = floor(const.trial/4) - 2*floor(const.trial/8)
  let drive = const.high*bit
  alter vt2 dc = $&drive
  let bit = floor(const.trial/8) - 2*floor(const.trial/16)
  let drive = const.high*bit
  alter vt3 dc = $&drive
  let bit = floor(const.trial/16) - 2*floor(const.trial/32)
  let drive = const.high*bit
  alter vt4 dc = $&drive
  ac dec 10 10000 455000
  let fr = real(frequency)
  let db = vdb(out)
  let ref = db[0] + (db[1] - db[0])*ln(10000/fr[0])/ln(fr[1]/fr[0])
  let level = ref - 3.01
  let const.fc = 1e12
  let const.k = 1
  while const.k < length(db)
    if (const.fc > 1e11) & (db[const.k - 1] >= level) & (db[const.k] < level)
      let step = ln(fr[const.k]/fr[const.k - 1])
      let slope = (db[const.k] - db[const.k - 1])/step
      let bend = 0
      if const.k >= 2
        let bend = (slope - (db[const.k - 1] - db[const.k - 2])/step)/(2*step)
      end
      let part = (level - db[const.k - 1])/slope
      repeat 2
        let part = part - (bend*part*part + (slope - bend*step)*part + db[const.k - 1] - level)/(2*bend*part + slope - bend*step)
      end
      let const.fc = fr[const.k - 1]*exp(part)
    end
    let const.k = const.k + 1
  end
  if const.fc < 455000
    let const.code = const.trial
  end
  let const.weight = const.weight/2
end
* code against code + 1 on the fine sweep
let bit = floor(const.code/1) - 2*floor(const.code/2)
let drive = const.high*bit
alter vt0 dc = $&drive
let bit = floor(const.code/2) - 2*floor(const.code/4)
let drive = const.high*bit
alter vt1 dc = $&drive
let bit = floor(const.code/4) - 2*floor(const.code/8)
let drive = const.high*bit
alter vt2 dc = $&drive
let bit = floor(const.code/8) - 2*floor(const.code/16)
let drive = const.high*bit
alter vt3 dc = $&drive
let bit = floor(const.code/16) - 2*floor(const.code/32)
let drive = const.high*bit
alter vt4 dc = $&drive
ac dec 50 455 4.55e+06
let fr = real(frequency)
let db = vdb(out)
let ref = db[67] + (db[68] - db[67])*ln(10000/fr[67])/ln(fr[68]/fr[67])
let level = ref - 3.01
let const.fc_code = 1e12
let const.k = 68
while const.k < length(db)
  if (const.fc_code > 1e11) & (db[const.k - 1] >= level) & (db[const.k] < level)
    let step = ln(fr[const.k]/fr[const.k - 1])
    let slope = (db[const.k] - db[const.k - 1])/step
    let bend = 0
    if const.k >= 2
      let bend = (slope - (db[const.k - 1] - db[const.k - 2])/step)/(2*step)
    end
    let part = (level - db[const.k - 1])/slope
    repeat 2
      let part = part - (bend*part*part + (slope - bend*step)*part + db[const.k - 1] - level)/(2*bend*part + slope - bend*step)
    end
    let const.fc_code = fr[const.k - 1]*exp(part)
  end
  let const.k = const.k + 1
end
if const.code < 31
  let const.next = const.code + 1
  let bit = floor(const.next/1) - 2*floor(const.next/2)
  let drive = const.high*bit
  alter vt0 dc = $&drive
  let bit = floor(const.next/2) - 2*floor(const.next/4)
  let drive = const.high*bit
  alter vt1 dc = $&drive
  let bit = floor(const.next/4) - 2*floor(const.next/8)
  let drive = const.high*bit
  alter vt2 dc = $&drive
  let bit = floor(const.next/8) - 2*floor(const.next/16)
  let drive = const.high*bit
  alter vt3 dc = $&drive
  let bit = floor(const.next/16) - 2*floor(const.next/32)
  let drive = const.high*bit
  alter vt4 dc = $&drive
  ac dec 50 455 4.55e+06
  let fr = real(frequency)
  let db = vdb(out)
  let ref = db[67] + (db[68] - db[67])*ln(10000/fr[67])/ln(fr[68]/fr[67])
  let level = ref - 3.01
  let const.fc_next = 1e12
  let const.k = 68
  while const.k < length(db)
    if (const.fc_next > 1e11) & (db[const.k - 1] >= level) & (db[const.k] < level)
      let step = ln(fr[const.k]/fr[const.k - 1])
      let slope = (db[const.k] - db[const.k - 1])/step
      let bend = 0
      if const.k >= 2
        let bend = (slope - (db[const.k - 1] - db[const.k - 2])/step)/(2*step)
      end
      let part = (level - db[const.k - 1])/slope
      repeat 2
        let part = part - (bend*part*part + (slope - bend*step)*part + db[const.k - 1] - level)/(2*bend*part + slope - bend*step)
      end
      let const.fc_next = fr[const.k - 1]*exp(part)
    end
    let const.k = const.k + 1
  end
  if abs(const.fc_next - 455000) < abs(const.fc_code - 455000)
    let const.code = const.next
  end
end
let bit = floor(const.code/1) - 2*floor(const.code/2)
let drive = const.high*bit
alter vt0 dc = $&drive
let bit = floor(const.code/2) - 2*floor(const.code/4)
let drive = const.high*bit
alter vt1 dc = $&drive
let bit = floor(const.code/4) - 2*floor(const.code/8)
let drive = const.high*bit
alter vt2 dc = $&drive
let bit = floor(const.code/8) - 2*floor(const.code/16)
let drive = const.high*bit
alter vt3 dc = $&drive
let bit = floor(const.code/16) - 2*floor(const.code/32)
let drive = const.high*bit
alter vt4 dc = $&drive
* final run
ac dec 50 455 4.55e+06
let fr = real(frequency)
let db = vdb(out)
let ref = db[67] + (db[68] - db[67])*ln(10000/fr[67])/ln(fr[68]/fr[67])
let level = ref - 3.01
let const.fc = 1e12
let const.k = 68
while const.k < length(db)
  if (const.fc > 1e11) & (db[const.k - 1] >= level) & (db[const.k] < level)
    let step = ln(fr[const.k]/fr[const.k - 1])
    let slope = (db[const.k] - db[const.k - 1])/step
    let bend = 0
    if const.k >= 2
      let bend = (slope - (db[const.k - 1] - db[const.k - 2])/step)/(2*step)
    end
    let part = (level - db[const.k - 1])/slope
    repeat 2
      let part = part - (bend*part*part + (slope - bend*step)*part + db[const.k - 1] - level)/(2*bend*part + slope - bend*step)
    end
    let const.fc = fr[const.k - 1]*exp(part)
  end
  let const.k = const.k + 1
end
let trim_code = const.code
let fc_error_pct = 100*(const.fc/455000 - 1)
let gain_10k_db = ref
let atten_910k_db = -(db[165] + (db[166] - db[165])*ln(910000/fr[165])/ln(fr[166]/fr[165]))
let butterworth = -10*log10(1 + (fr/455000)^8)
let inside = (fr ge 1000) * (fr le 455500)
let window_end = maximum(fr*inside)
let deviation_db = maximum(abs(db - butterworth)*inside)
wrdata response.txt vdb(out)
print trim_code fc_error_pct gain_10k_db atten_910k_db
if abs(window_end - 455000) <= 1
  print deviation_db
else
  echo Error: the deviation window ends at $&window_end Hz, not at 455 kHz
end
.endc"}
