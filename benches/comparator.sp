WADQ trim comparator testbench
.param vdd=1.2
.param iref=320u

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/wadq_comparator.spice

* supply the loads and buffers apart to measure the comparator current
VDD vdd 0 {vdd}
Vld vdd vld 0
Vbf vdd vbf 0
Vsub sub! 0 0

* load the DAC output (inp) and the reference (inn) alike
XR1 vld inp sub! rsil w=2.5e-6 l=358.7e-6 m=1 b=0
XC1 inp vld cap_cmim w=14.09e-6 l=14.09e-6 m=1
I1 inp 0 {iref}
R1 inp 0 30Meg
XR2 vld inn sub! rsil w=2.5e-6 l=358.7e-6 m=1 b=0
XC2 inn vld cap_cmim w=14.09e-6 l=14.09e-6 m=1
I2 inn 0 PULSE({iref} {iref} 18n 100p 100p 1u 2u)
R2 inn 0 30Meg

* enable as the controller's REFEN, then clock two decisions as the controller does (10 ns high,
* 50 ns low) and hold CLK low; EN falls at 180 ns for the rest state
Ven ensrc 0 PWL(0 {vdd} 180n {vdd} 180.05n 0)
Ren ensrc ena 1k
Xben en ena vbf 0 sg13g2_buf_1
Vclk clksrc 0 PWL(0 0 5n 0 5.05n {vdd} 15.05n {vdd} 15.1n 0 65n 0 65.05n {vdd} 75.05n {vdd} 75.1n 0)
Rclk clksrc clka 1k
Xbclk clk clka vbf 0 sg13g2_buf_1
Vswap swsrc 0 0
Rswap swsrc swa 1k
Xbswap swap swa vbf 0 sg13g2_buf_1

* replica of the input pair and tail of the schematic, in the state of integration: gates at the
* input level, drains held just below VDD, for a .noise estimate of the input-referred noise
Vnoisesup noisesup 0 {vdd}
Vnoisedrain noisedrain 0 {vdd-0.15}
Enoisecm noisecm 0 inp 0 1
Vnoise noisegp noisecm dc 0 ac 1
Enoiseneg noisegn noisecm noisecm noisegp 1
Vnoisedp noisedrain noisedp 0
Vnoisedn noisedrain noisedn 0
Xnoise1 noisedp noisegp noisets 0 sg13_lv_nmos w=96u l=0.5u ng=24 m=1
Xnoise2 noisedn noisegn noisets 0 sg13_lv_nmos w=96u l=0.5u ng=24 m=1
Xnoise0 noisets noisesup 0 0 sg13_lv_nmos w=3u l=1u ng=1 m=1

* difference of the drain currents onto a noiseless capacitor, so that .noise has a voltage to read
Fnoisep noisediff 0 Vnoisedp 1
Fnoisen 0 noisediff Vnoisedn 1
Cnoise noisediff 0 1p
Rnoise noisediff 0 1G

* compare and drive one buffer
xcmp vdd 0 en clk swap inp inn out wadq_comparator
Xbout outbuf out vbf 0 sg13g2_buf_1

* start the output latch from a known state
.ic v(out)=0
.option method=gear

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(clk) v(out) i(VDD) i(Vld) i(Vbf) v(xcmp.evalt) v(xcmp.dp) v(xcmp.dn) v(xcmp.qp) v(xcmp.qn) v(xcmp.gp) v(xcmp.gn)

* read the supply and set the search range
op
let vsup = v(vdd)
let iref = @i1[dc]
set vsup = "$&vsup"
set iref = "$&iref"
set span = 30e-6
destroy all

* bisect the trip point with SWAP low, then high
foreach order 0 1
  if $order = 1
    alter vswap dc = $vsup
  else
    alter vswap dc = 0
  end
  set ilo = "-$span"
  set ihi = "$span"
  set vlo = -30e-3
  set vhi = 30e-3
  repeat 11
    let mid = ($ilo + $ihi) / 2
    let itot = $iref + mid
    set mid = "$&mid"
    set itot = "$&itot"
    alter @i2[pulse] = [ $itot $itot 18n 100p 100p 1u 2u ]
    tran 100p 76n
    let vdiff = v(inp) - v(inn)
    meas tran vd find vdiff at=64.9n
    meas tran dec find v(out) at=74.95n
    let high = dec gt $vsup / 2
    let above = high
    if $order = 1
      let above = 1 - high
    end
    set vd = "$&vd"
    if above
      set ihi = "$mid"
      set vhi = "$vd"
    else
      set ilo = "$mid"
      set vlo = "$vd"
    end
    destroy all
  end
  let trip = ($vlo + $vhi) / 2
  let itrip = $iref + ($ilo + $ihi) / 2
  let rload = ($vhi - $vlo) / ($ihi - $ilo)
  let istep = 0.4e-3 / rload
  set trip$order = "$&trip"
  set rload = "$&rload"
  echo "progress: order $order trip $&trip V"

* check a quarter step on either side of the trip point
  if $order = 1
    let ifirst = itrip - istep
    let isecond = itrip + istep
  else
    let ifirst = itrip + istep
    let isecond = itrip - istep
  end
  set ifirst = "$&ifirst"
  set isecond = "$&isecond"
  alter @i2[pulse] = [ $ifirst $isecond 18n 100p 100p 1u 2u ]
  tran 100p 240n
  meas tran tclk1 when v(clk)=$vsup/2 rise=1
  meas tran tclk2 when v(clk)=$vsup/2 rise=2
  meas tran tfall2 when v(clk)=$vsup/2 fall=2
  meas tran tup when v(out)=$vsup/2 rise=1
  meas tran tdown when v(out)=$vsup/2 fall=1
  let tdecision = 1e9 * max(tup - tclk1, tdown - tclk2)
  let ok = (tup lt tclk2) and (tdown gt tclk2) and (tdown lt tfall2)
  set tdec$order = "$&tdecision"
  set ok$order = "$&ok"
  if $order = 0
    let icmp = -i(VDD) - i(Vld) - i(Vbf)
    meas tran itrim avg icmp from=5n to=65n
    meas tran ireset avg icmp from=120n to=180n
    meas tran irest avg icmp from=200n to=240n
    let itrim = 1e6 * itrim
    let ireset = 1e6 * ireset
    let irest = 1e6 * irest
    set itrim = "$&itrim"
    set ireset = "$&ireset"
    set irest = "$&irest"

* the pair's gates at rest, clamped to VSS
    let gates = max(v(xcmp.gp), v(xcmp.gn))
    meas tran gaterest max gates from=200n to=240n
    let gaterest = 1e3 * gaterest
    set gaterest = "$&gaterest"

* kickback on the inputs during the first decision, against the level just before it
    let vdf = v(inp) - v(inn)
    let vcm = (v(inp) + v(inn)) / 2
    meas tran vdfbefore find vdf at=4.9n
    meas tran vdfhigh max vdf from=5n to=15n
    meas tran vdflow min vdf from=5n to=15n
    meas tran vcmbefore find vcm at=4.9n
    meas tran vcmlow min vcm from=5n to=15n
    let kickdiff = 1e3 * max(vdfhigh - vdfbefore, vdfbefore - vdflow)
    let kickcm = 1e3 * (vcmbefore - vcmlow)
    set kickdiff = "$&kickdiff"
    set kickcm = "$&kickcm"

* what is left of the first decision's kick on the pair's gates as the second one starts
    let residue = (v(xcmp.gp) - v(xcmp.gn)) - vdf
    meas tran trackres find residue at=64.9n
    let trackres = 1e3 * trackres
    set trackres = "$&trackres"

* integration time: tail on until DP and DN have fallen by about one NMOS threshold
    let dmean = (v(xcmp.dp) + v(xcmp.dn)) / 2
    meas tran ttail when v(xcmp.evalt)=$vsup/2 rise=1
    let dlevel = $vsup - 0.3
    set dlevel = "$&dlevel"
    meas tran tint when dmean=$dlevel fall=1
    let tint = tint - ttail
    set tint = "$&tint"
  end
  destroy all
end

* input-referred noise density of the replica pair in its integration state
save all
noise v(noisediff) vnoise lin 3 10e6 30e6
setplot noise1
let density = 2 * inoise_spectrum[1]
let densitynv = 1e9 * density
set density = "$&density"
set densitynv = "$&densitynv"
destroy all

* noise that the pair's gates hold when the switches open: the whole band of the gate difference
* while they track, which the loads and the switches set; the replica's source stands in as the
* input, which the output noise does not depend on, and the integrated plot is the current one
noise v(xcmp.gp, xcmp.gn) vnoise dec 10 1e3 1e11
let sampled = 1e3 * onoise_total
set sampled = "$&sampled"
destroy all

* integrate the white density over the integration window
let noise = 1e3 * $density / sqrt(2 * $tint)
let noisetotal = sqrt(noise^2 + $sampled^2)
let tintns = 1e9 * $tint

* print the figures
let off0 = 1e3 * $trip0
let off1 = 1e3 * $trip1
let offmean = (off0 + off1) / 2
echo
echo "offset_swap0_mv = $&off0"
echo "offset_swap1_mv = $&off1"
echo "offset_mean_mv = $&offmean"
echo "decision_time_swap0_ns = $tdec0"
echo "decision_time_swap1_ns = $tdec1"
echo "resolve_quarter_step_swap0 = $ok0"
echo "resolve_quarter_step_swap1 = $ok1"
echo "load_resistance_ohm = $rload"
echo "supply_current_trim_ua = $itrim"
echo "supply_current_reset_ua = $ireset"
echo "supply_current_rest_ua = $irest"
echo "gates_at_rest_mv = $gaterest"
echo "kickback_differential_mv = $kickdiff"
echo "kickback_common_mv = $kickcm"
echo "tracking_residue_mv = $trackres"
echo "integration_time_ns = $&tintns"
echo "noise_density_nv = $densitynv"
echo "input_noise_estimate_mv = $&noise"
echo "sampled_noise_mv = $sampled"
echo "input_noise_total_mv = $&noisetotal"
.endc

.end
