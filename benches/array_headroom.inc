* WADQ array: replicas of every cell for its headroom at full scale, codes 31 and 16

* Replicas of each cell's source, cascode and switch at the cell's own terminal voltages
* The extracted array's devices are renumbered, so their vdss can't be read. Each replica sits at
* the node voltages of its cell, sized as in wadq_unit, and the post script refuses a replica
* whose current differs from its cell's.
Bdrain_r1 drain_r1 0 V=v(outin)
Bdrain_r2 drain_r2 0 V=v(outqn)
Bx_r1c0 x_r1c0 0 V=v(xarray.xr1c0.x)
Bs_r1c0 s_r1c0 0 V=v(xarray.xr1c0.s)
Xsource_r1c0 x_r1c0 vg1 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r1c0 s_r1c0 vcas x_r1c0 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r1c0 drain_r1 r1c0idle s_r1c0 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r1c1 x_r1c1 0 V=v(xarray.xr1c1.x)
Bs_r1c1 s_r1c1 0 V=v(xarray.xr1c1.s)
Xsource_r1c1 x_r1c1 vg1 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r1c1 s_r1c1 vcas x_r1c1 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r1c1 drain_r1 r1c1idle s_r1c1 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r1c2 x_r1c2 0 V=v(xarray.xr1c2.x)
Bs_r1c2 s_r1c2 0 V=v(xarray.xr1c2.s)
Xsource_r1c2 x_r1c2 vg1 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r1c2 s_r1c2 vcas x_r1c2 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r1c2 drain_r1 r1c2idle s_r1c2 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r1c3 x_r1c3 0 V=v(xarray.xr1c3.x)
Bs_r1c3 s_r1c3 0 V=v(xarray.xr1c3.s)
Xsource_r1c3 x_r1c3 vg1 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r1c3 s_r1c3 vcas x_r1c3 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r1c3 drain_r1 r1c3idle s_r1c3 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r1c4 x_r1c4 0 V=v(xarray.xr1c4.x)
Bs_r1c4 s_r1c4 0 V=v(xarray.xr1c4.s)
Xsource_r1c4 x_r1c4 vg1 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r1c4 s_r1c4 vcas x_r1c4 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r1c4 drain_r1 r1c4idle s_r1c4 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r1c5 x_r1c5 0 V=v(xarray.xr1c5.x)
Bs_r1c5 s_r1c5 0 V=v(xarray.xr1c5.s)
Xsource_r1c5 x_r1c5 vg1 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r1c5 s_r1c5 vcas x_r1c5 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r1c5 drain_r1 r1c5idle s_r1c5 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r1c6 x_r1c6 0 V=v(xarray.xr1c6.x)
Bs_r1c6 s_r1c6 0 V=v(xarray.xr1c6.s)
Xsource_r1c6 x_r1c6 vg1 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r1c6 s_r1c6 vcas x_r1c6 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r1c6 drain_r1 r1c6idle s_r1c6 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r1c7 x_r1c7 0 V=v(xarray.xr1c7.x)
Bs_r1c7 s_r1c7 0 V=v(xarray.xr1c7.s)
Xsource_r1c7 x_r1c7 vg1 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r1c7 s_r1c7 vcas x_r1c7 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r1c7 drain_r1 r1c7idle s_r1c7 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r2c0 x_r2c0 0 V=v(xarray.xr2c0.x)
Bs_r2c0 s_r2c0 0 V=v(xarray.xr2c0.s)
Xsource_r2c0 x_r2c0 vg2 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r2c0 s_r2c0 vcas x_r2c0 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r2c0 drain_r2 r2c0idle s_r2c0 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r2c1 x_r2c1 0 V=v(xarray.xr2c1.x)
Bs_r2c1 s_r2c1 0 V=v(xarray.xr2c1.s)
Xsource_r2c1 x_r2c1 vg2 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r2c1 s_r2c1 vcas x_r2c1 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r2c1 drain_r2 r2c1idle s_r2c1 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r2c2 x_r2c2 0 V=v(xarray.xr2c2.x)
Bs_r2c2 s_r2c2 0 V=v(xarray.xr2c2.s)
Xsource_r2c2 x_r2c2 vg2 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r2c2 s_r2c2 vcas x_r2c2 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r2c2 drain_r2 r2c2idle s_r2c2 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r2c3 x_r2c3 0 V=v(xarray.xr2c3.x)
Bs_r2c3 s_r2c3 0 V=v(xarray.xr2c3.s)
Xsource_r2c3 x_r2c3 vg2 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r2c3 s_r2c3 vcas x_r2c3 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r2c3 drain_r2 r2c3idle s_r2c3 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r2c4 x_r2c4 0 V=v(xarray.xr2c4.x)
Bs_r2c4 s_r2c4 0 V=v(xarray.xr2c4.s)
Xsource_r2c4 x_r2c4 vg2 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r2c4 s_r2c4 vcas x_r2c4 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r2c4 drain_r2 r2c4idle s_r2c4 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r2c5 x_r2c5 0 V=v(xarray.xr2c5.x)
Bs_r2c5 s_r2c5 0 V=v(xarray.xr2c5.s)
Xsource_r2c5 x_r2c5 vg2 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r2c5 s_r2c5 vcas x_r2c5 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r2c5 drain_r2 r2c5idle s_r2c5 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r2c6 x_r2c6 0 V=v(xarray.xr2c6.x)
Bs_r2c6 s_r2c6 0 V=v(xarray.xr2c6.s)
Xsource_r2c6 x_r2c6 vg2 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r2c6 s_r2c6 vcas x_r2c6 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r2c6 drain_r2 r2c6idle s_r2c6 0 sg13_lv_nmos w=5.5u l=0.13u ng=2
Bx_r2c7 x_r2c7 0 V=v(xarray.xr2c7.x)
Bs_r2c7 s_r2c7 0 V=v(xarray.xr2c7.s)
Xsource_r2c7 x_r2c7 vg2 0 0 sg13_lv_nmos w=20u l=2.5u ng=4
Xcascode_r2c7 s_r2c7 vcas x_r2c7 0 sg13_lv_nmos w=40u l=1u ng=8
Xswitch_r2c7 drain_r2 r2c7idle s_r2c7 0 sg13_lv_nmos w=5.5u l=0.13u ng=2

.control
set num_threads=1
save i(vip) v(outin) v(outqn) i(vload_in) i(vload_qn)
foreach cell r1c0 r1c1 r1c2 r1c3 r1c4 r1c5 r1c6 r1c7 r2c0 r2c1 r2c2 r2c3 r2c4 r2c5 r2c6 r2c7
  save v(x_$cell) v(s_$cell)
  foreach device source cascode switch
    save @n.x{$device}_{$cell}.nsg13_lv_nmos[vdss] @n.x{$device}_{$cell}.nsg13_lv_nmos[ids]
  end
end
dc vselect -2 -1 0.25

* Print each cell's node voltages at full scale with its replicas' vdss and currents
let ring_r1 = -i(vload_in)
let ring_r2 = -i(vload_qn)
let output_r1 = v(outin)
let output_r2 = v(outqn)
foreach code 16 31
  let point = 4
  if $code = 31
    let point = 0
  end
  foreach ring r1 r2
    let ring_current = ring_{$ring}[point]
    let output = output_{$ring}[point]
    foreach k c0 c1 c2 c3 c4 c5 c6 c7
      let node = v(x_{$ring}{$k})
      let x = node[point]
      let node = v(s_{$ring}{$k})
      let s = node[point]
      foreach device source cascode switch
        let value = @n.x{$device}_{$ring}{$k}.nsg13_lv_nmos[vdss]
        let vdss_{$device} = value[point]
        let value = @n.x{$device}_{$ring}{$k}.nsg13_lv_nmos[ids]
        let ids_{$device} = value[point]
      end
      echo "headroom $ring$k $code $&x $&s $&output $&vdss_source $&vdss_cascode $&vdss_switch $&ids_source $&ids_cascode $&ids_switch $&ring_current"
    end
  end
end
.endc
