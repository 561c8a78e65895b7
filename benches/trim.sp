WADQ trim: the start-up search of both rings on the analog core
.param vdd=1.2
.include ../spice/wadq_core.spice
* The sparse solver and a 1 TOhm shunt on every node, because KLU at ss_cold and the bare sparse
* solver at tt each stopped with 'timestep too small' while the comparator regenerated
.option method=gear noinit rshunt=1e12

* Supply and bench references, each with 100 MOhm
Vdd vdd 0 {vdd}
Ibias ibias 0 40u
Rbias ibias 0 100Meg
* The bias pin's own 100 fF, without which ngspice stopped with 'timestep too small' at IBIAS in
* one mismatch sample at ss_hot on the extracted array
Cbias ibias 0 100f
Iref tref 0 320u
Rref tref 0 100Meg

* Cell selections: sel1 high while ring 1 is trimmed (ring 1 on I at code 8, ring 2 on Q at code 4),
* sel2 high while ring 2 is trimmed
Vsel1 sel1_src 0 PULSE({vdd} {vdd} 1n 50p 50p 1 2)
Rsel1 sel1_src sel1 1k
Vsel2 sel2_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rsel2 sel2_src sel2 1k
Vlow low 0 0

* Cell gates held through kit cells, one for each group of gates that switch together: a
* ring's eight I gates, its four QP and four QN gates, and its unused gates
xbg1_sel1 g1_sel1 sel1 vdd 0 sg13g2_buf_4
xbg1_low g1_low low vdd 0 sg13g2_buf_4
xbg1_sel2 g1_sel2 sel2 vdd 0 sg13g2_buf_4
xbg2_sel2 g2_sel2 sel2 vdd 0 sg13g2_buf_4
xbg2_low g2_low low vdd 0 sg13g2_buf_4
xbg2_sel1 g2_sel1 sel1 vdd 0 sg13g2_buf_4

* Trim bits, each stepped from its present level to the next by a PULSE
Vh1 h1_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rh1 h1_src h1_in 1k
xbh1 h1 h1_in vdd 0 sg13g2_buf_1
Vt1_4 t1_4_src 0 PULSE({vdd} {vdd} 1n 50p 50p 1 2)
Rt1_4 t1_4_src t1_4_in 1k
xbt1_4 t1_4 t1_4_in vdd 0 sg13g2_buf_1
Vt1_3 t1_3_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rt1_3 t1_3_src t1_3_in 1k
xbt1_3 t1_3 t1_3_in vdd 0 sg13g2_buf_1
Vt1_2 t1_2_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rt1_2 t1_2_src t1_2_in 1k
xbt1_2 t1_2 t1_2_in vdd 0 sg13g2_buf_1
Vt1_1 t1_1_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rt1_1 t1_1_src t1_1_in 1k
xbt1_1 t1_1 t1_1_in vdd 0 sg13g2_buf_1
Vt1_0 t1_0_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rt1_0 t1_0_src t1_0_in 1k
xbt1_0 t1_0 t1_0_in vdd 0 sg13g2_buf_1
Vh2 h2_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rh2 h2_src h2_in 1k
xbh2 h2 h2_in vdd 0 sg13g2_buf_1
Vt2_4 t2_4_src 0 PULSE({vdd} {vdd} 1n 50p 50p 1 2)
Rt2_4 t2_4_src t2_4_in 1k
xbt2_4 t2_4 t2_4_in vdd 0 sg13g2_buf_1
Vt2_3 t2_3_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rt2_3 t2_3_src t2_3_in 1k
xbt2_3 t2_3 t2_3_in vdd 0 sg13g2_buf_1
Vt2_2 t2_2_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rt2_2 t2_2_src t2_2_in 1k
xbt2_2 t2_2 t2_2_in vdd 0 sg13g2_buf_1
Vt2_1 t2_1_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rt2_1 t2_1_src t2_1_in 1k
xbt2_1 t2_1 t2_1_in vdd 0 sg13g2_buf_1
Vt2_0 t2_0_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rt2_0 t2_0_src t2_0_in 1k
xbt2_0 t2_0 t2_0_in vdd 0 sg13g2_buf_1

* REFEN high through the whole search, as the controller holds it during the trim
Vrefen refen_src 0 {vdd}
Rrefen refen_src refen_in 1k
xbrefen refen refen_in vdd 0 sg13g2_buf_1

* Comparator clock 50 ns after each code step, and the input order
Vcmpclk cmpclk_src 0 PULSE(0 {vdd} 60n 100p 100p 9.9n 60n)
Rcmpclk cmpclk_src cmpclk_in 1k
xbcmpclk cmpclk cmpclk_in vdd 0 sg13g2_buf_1
Vswap swap_src 0 PULSE(0 0 1n 50p 50p 1 2)
Rswap swap_src swap_in 1k
xbswap swap swap_in vdd 0 sg13g2_buf_1

xcore vdd 0 ibias tref refen cmpclk swap comp h1 t1_4 t1_3 t1_2 t1_1 t1_0 h2 t2_4 t2_3 t2_2 t2_1 t2_0
+ g1_sel1 g1_low g1_sel2 g1_low g1_sel1 g1_low g1_sel2 g1_low g1_sel1 g1_low g1_sel2 g1_low g1_sel1 g1_low g1_sel2 g1_low
+ g1_sel1 g1_low g1_low g1_sel2 g1_sel1 g1_low g1_low g1_sel2 g1_sel1 g1_low g1_low g1_sel2 g1_sel1 g1_low g1_low g1_sel2
+ g2_sel2 g2_low g2_sel1 g2_low g2_sel2 g2_low g2_sel1 g2_low g2_sel2 g2_low g2_sel1 g2_low g2_sel2 g2_low g2_sel1 g2_low
+ g2_sel2 g2_low g2_low g2_sel1 g2_sel2 g2_low g2_low g2_sel1 g2_sel2 g2_low g2_low g2_sel1 g2_sel2 g2_low g2_low g2_sel1
+ outip outin outqp outqn wadq_core_analog
xbcomp comp_b comp vdd 0 sg13g2_buf_1

* Loads, with current probes on OUTIP and on Rref
xload vdd 0 outip_load outin outqp outqn tref_load wadq_load
Vprobe_outip outip_load outip 0
Vprobe_tref tref_load tref 0

* Start the comparator's output latch from a known state
.ic v(comp)=0

.control
set num_threads=1
save v(comp_b) i(vprobe_outip) i(vprobe_tref)
let supply = @vdd[dc]
set vsup = "$&supply"

* Present codes of both rings, and the next ones
set code1 = 16
set half1 = 0
set code2 = 16
set half2 = 0
set next1 = 16
set nexthalf1 = 0
set next2 = 16
set nexthalf2 = 0
set swaplevel = 0

* One transient for the whole search, stopped before each code step to take the decision.
* A code step comes every 60 ns (six 10 ns cycles) and the comparator is clocked 50 ns after it.
* The largest step is 2 ns, because the nodes are flat between the comparator's events; 1 ns gave
* the same codes and full-scale errors at tt and ss_hot in 70 % more time.
set step = 10
stop when time > 1e-9
tran 0.5n 3u 0 2n

* Search each ring in both input orders
foreach ring 1 2
  foreach order 0 1
    foreach bit 4 3 2 1 0
      let at = $step * 1e-9
      if $bit = 4
        set trial = 16
        set next{$ring} = 16
        let level = $order * $vsup
        alter vswap pulse = [ $swaplevel $&level $&at 50p 50p 1 2 ]
        set swaplevel = "$&level"
        if $ring = 2
          if $order = 0
*           Ring 2 takes I at the drivers' next rising edge
            let later = at + 5e-9
            alter vsel1 pulse = [ $vsup 0 $&later 50p 50p 1 2 ]
            alter vsel2 pulse = [ 0 $vsup $&later 50p 50p 1 2 ]
          end
        end
      end

*     Step the trim bits to the next codes
      foreach k 0 1 2 3 4
        let old = $vsup * (floor($code1 / 2^$k) % 2)
        let new = $vsup * (floor($next1 / 2^$k) % 2)
        set source = vt1_{$k}
        alter $source pulse = [ $&old $&new $&at 50p 50p 1 2 ]
        let old = $vsup * (floor($code2 / 2^$k) % 2)
        let new = $vsup * (floor($next2 / 2^$k) % 2)
        set source = vt2_{$k}
        alter $source pulse = [ $&old $&new $&at 50p 50p 1 2 ]
      end
      let old = $vsup * $half1
      let new = $vsup * $nexthalf1
      alter vh1 pulse = [ $&old $&new $&at 50p 50p 1 2 ]
      let old = $vsup * $half2
      let new = $vsup * $nexthalf2
      alter vh2 pulse = [ $&old $&new $&at 50p 50p 1 2 ]
      set code1 = $next1
      set half1 = $nexthalf1
      set code2 = $next2
      set half2 = $nexthalf2
*     Run to the end of the decision, 9 ns after the comparator clock
      delete all
      let stop_at = at + 59e-9
      stop when time > $&stop_at
      resume
      let decision = v(comp_b)[length(time) - 1]
      let moment = time[length(time) - 1]
      echo "trim_decision $ring $order $bit $trial $&decision $vsup $&moment"
      if $order = 0
        if $bit = 4
          let ring_current = 0
          let reference_current = 0
          let from = at + 40e-9
          let to = at + 50e-9
          meas tran ring_current avg i(vprobe_outip) from=$&from to=$&to
          meas tran reference_current avg i(vprobe_tref) from=$&from to=$&to
          echo "trim_untrimmed $ring $&ring_current $&reference_current"
        end
      end

*     Keep the trial bit when COMP xor SWAP says the ring is weak
      let high = decision gt $vsup / 2
      let weak = high ne $order
      let decided = $trial
      if weak = 0
        let decided = $trial - 2^$bit
      end
      if $bit > 0
        let trial_next = decided + 2^($bit - 1)
        set trial = "$&trial_next"
        set next{$ring} = "$&trial_next"
      else
        set found{$ring}{$order} = "$&decided"
      end
      let step_next = $step + 60
      set step = "$&step_next"
    end
  end

* Apply cA + cB + 1 half steps: T from the upper bits, H from bit 0
  if $ring = 1
    let steps = $found10 + $found11 + 1
  else
    let steps = $found20 + $found21 + 1
  end
  let upper = floor(steps / 2)
  let lowest = steps % 2
  set next{$ring} = "$&upper"
  set nexthalf{$ring} = "$&lowest"
  set final{$ring} = "$&upper"
  set finalhalf{$ring} = "$&lowest"
end

* Stop the comparator clock, then hold each ring at its final code and at each search's code plus
* a half step; ring 2 first, because it serves I already
let at = $step * 1e-9
alter vcmpclk pulse = [ 0 0 1 100p 100p 1 2 ]
foreach ring 2 1
  foreach setting 0 1 2
    let at = $step * 1e-9
    set next1 = $final1
    set nexthalf1 = $finalhalf1
    set next2 = $final2
    set nexthalf2 = $finalhalf2
    if $setting > 0
      if $ring = 1
        set nexthalf1 = 1
        if $setting = 1
          set next1 = $found10
        else
          set next1 = $found11
        end
      else
        set nexthalf2 = 1
        if $setting = 1
          set next2 = $found20
        else
          set next2 = $found21
        end
      end
    end
    if $ring = 1
      if $setting = 0
        alter vsel1 pulse = [ 0 $vsup $&at 50p 50p 1 2 ]
        alter vsel2 pulse = [ $vsup 0 $&at 50p 50p 1 2 ]
      end
    end
      foreach k 0 1 2 3 4
        let old = $vsup * (floor($code1 / 2^$k) % 2)
        let new = $vsup * (floor($next1 / 2^$k) % 2)
        set source = vt1_{$k}
        alter $source pulse = [ $&old $&new $&at 50p 50p 1 2 ]
        let old = $vsup * (floor($code2 / 2^$k) % 2)
        let new = $vsup * (floor($next2 / 2^$k) % 2)
        set source = vt2_{$k}
        alter $source pulse = [ $&old $&new $&at 50p 50p 1 2 ]
      end
      let old = $vsup * $half1
      let new = $vsup * $nexthalf1
      alter vh1 pulse = [ $&old $&new $&at 50p 50p 1 2 ]
      let old = $vsup * $half2
      let new = $vsup * $nexthalf2
      alter vh2 pulse = [ $&old $&new $&at 50p 50p 1 2 ]
      set code1 = $next1
      set half1 = $nexthalf1
      set code2 = $next2
      set half2 = $nexthalf2
    delete all
    let stop_at = at + 50e-9
    stop when time > $&stop_at
    resume
    let ring_current = 0
    let reference_current = 0
    let from = at + 40e-9
    let to = at + 50e-9
    meas tran ring_current avg i(vprobe_outip) from=$&from to=$&to
    meas tran reference_current avg i(vprobe_tref) from=$&from to=$&to
    echo "trim_current $ring $setting $code1 $half1 $code2 $half2 $&ring_current $&reference_current"
    let step_next = $step + 50
    set step = "$&step_next"
  end
end
.endc
.end
