WADQ comparator offset, one mismatch sample
.param iref=320e-6

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/wadq_comparator.spice

* supply the loads and buffers apart from the comparator
VDD vdd 0 {vdd}
Vld vdd vld 0
Vbf vdd vbf 0
Vsub sub! 0 0

* load both inputs as OUTIP and TREF are loaded
XR1 vld inp sub! rsil w=2.5e-6 l=358.7e-6 m=1 b=0
XC1 inp vld cap_cmim w=14.09e-6 l=14.09e-6 m=1
I1 inp 0 {iref}
R1 inp 0 30Meg
XR2 vld inn sub! rsil w=2.5e-6 l=358.7e-6 m=1 b=0
XC2 inn vld cap_cmim w=14.09e-6 l=14.09e-6 m=1
I2 inn 0 {iref}
R2 inn 0 30Meg

* enable as the controller's REFEN, and clock as the controller does (10 ns high, 50 ns low): a
* first decision, whose kick the gates must shed while they track, then the measured one
Ven ensrc 0 {vdd}
Ren ensrc ena 1k
Xben en ena vbf 0 sg13g2_buf_1
Vclk clksrc 0 PWL(0 0 1n 0 1.05n {vdd} 11.05n {vdd} 11.1n 0 61n 0 61.05n {vdd} 71.05n {vdd} 71.1n 0)
Rclk clksrc clka 1k
Xbclk clk clka vbf 0 sg13g2_buf_1
Vswap swsrc 0 0
Rswap swsrc swa 1k
Xbswap swap swa vbf 0 sg13g2_buf_1

xcmp vdd 0 en clk swap inp inn out wadq_comparator
Xbout outbuf out vbf 0 sg13g2_buf_1

.ic v(out)=0
* A 1 TOhm shunt on every node and reltol 1e-4, because 3 of 60 samples stopped with 'timestep too
* small' while the output latch flipped; with both, all 60 completed
.option method=gear rshunt=1e12 reltol=1e-4

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(out)

* read the supply and the full scale, 320 uA into the load
op
let vsup = v(vdd)
let scale = 1e3 * (v(vdd) - v(inp))
set vsup = "$&vsup"
set scale = "$&scale"
destroy all

* bisect the trip point in each input order
foreach order 0 1
  if $order = 1
    alter vswap dc = $vsup
  else
    alter vswap dc = 0
  end
  set ilo = -10e-6
  set ihi = 10e-6
  set vlo = 0
  set vhi = 0
  set edge = 1
  repeat 8
    let mid = ($ilo + $ihi) / 2
    let itot = 320e-6 + mid
    set itot = "$&itot"
    alter i2 dc = $itot
*   steps up to 0.5 ns while the gates track; one sample at ff_cold gave the same trip points within
*   the bisection's last step as with 50 ps steps throughout, in a third of the time
    tran 50p 71n 0 0.5n
    meas tran vp find v(inp) at=60.9n
    meas tran vn find v(inn) at=60.9n
    meas tran dec find v(out) at=70.9n
    let above = dec gt $vsup / 2
    if $order = 1
      let above = 1 - above
    end
    let vdiff = vp - vn
    if above
      set ihi = "$&mid"
      set vhi = "$&vdiff"
    else
      set ilo = "$&mid"
      set vlo = "$&vdiff"
    end
    destroy all
  end

* a trip point at the end of the range means no decision changed
  let inside = (abs($ilo) lt 9.9e-6) and (abs($ihi) lt 9.9e-6)
  let trip = 1e3 * ($vlo + $vhi) / 2
  set trip$order = "$&trip"
  set inside$order = "$&inside"
  echo "progress: order $order trip $&trip mV"
end

* print the figures
let mean = ($trip0 + $trip1) / 2
echo
echo "offset_swap0_mv = $trip0"
echo "offset_swap1_mv = $trip1"
echo "offset_both_mv = $&mean"
echo "full_scale_mv = $scale"
echo "inside_swap0 = $inside0"
echo "inside_swap1 = $inside1"
.endc

.end
