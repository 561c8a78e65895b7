WADQ trim DAC steps, one mismatch sample
.param vout={vdd-0.3}

.include ../build/xschem/wadq_bias.spice
.include ../build/xschem/wadq_trimdac.spice
.include ../build/xschem/wadq_unit.spice
.include ../build/xschem/wadq_array.spice

* bias from the 40 uA bench reference
Vdd vdd 0 {vdd}
Ibias ibias 0 40u
Rbias ibias 0 100Meg
xbias vdd 0 ibias vcas vbp vbpc wadq_bias

* trim DAC of ring 1 under test, its current read into the ring reference
xtrim1 vdd 0 vbp vbpc h t4 t3 t2 t1 t0 iout wadq_trimdac
Vmeas iout vg1 0
xtrim2 vdd 0 vbp vbpc 0 vdd 0 0 0 0 vg2 wadq_trimdac
Vh h 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* outputs held at the load's voltage, ring 1 to OUTIN and ring 2 to OUTQN
Vip outip 0 {vout}
Vin outin 0 {vout}
Vqp outqp 0 {vout}
Vqn outqn 0 {vout}
Vtref tref 0 {vout}
xarray vg1 vg2 vcas
+ 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0
+ 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd
+ outip outin outqp outqn tref vdd 0 wadq_array

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"
destroy all

* codes around the middle and at both ends, then code 16 with the half step (listed as 32)
foreach code 0 14 15 16 17 18 31 32
  let bits = $code
  if $code = 32
    let bits = 16
    alter vh dc = $vsup
  end
  let b4 = floor(bits / 16)
  let b3 = floor(bits / 8) - 2 * b4
  let b2 = floor(bits / 4) - 2 * floor(bits / 8)
  let b1 = floor(bits / 2) - 2 * floor(bits / 4)
  let b0 = bits - 2 * floor(bits / 2)
  let v4 = b4 * $vsup
  let v3 = b3 * $vsup
  let v2 = b2 * $vsup
  let v1 = b1 * $vsup
  let v0 = b0 * $vsup
  set v4 = "$&v4"
  set v3 = "$&v3"
  set v2 = "$&v2"
  set v1 = "$&v1"
  set v0 = "$&v0"
  alter vt4 dc = $v4
  alter vt3 dc = $v3
  alter vt2 dc = $v2
  alter vt1 dc = $v1
  alter vt0 dc = $v0
  op
  let current = i(vmeas) * 1e6
  echo "current_ua_code$code = $&current"
  destroy all
end
.endc

.end
