input device characterisation, bulk-driven sg13_lv_pmos and NMOS load
* ----------------------------------------------------------------------------
* input_device.sp        Bulk-driven input devices and NMOS load
* ----------------------------------------------------------------------------

.param forward=0.15 vsd=0.2

* ============================================================================
* Supply
* ============================================================================
vsup vdd 0 {vdd}

* ============================================================================
* DDA1 input device and two rival geometries
* ============================================================================
* Source, gate and drain are held by sources, so the bulk is the only input.
* The drain current is read through vdrain and copied to out for .noise.
vsource_dda1        vdd s_dda1 {vdd-vref-forward}
vgate_dda1          s_dda1 g_dda1 dc 0.35
vbulk_dda1          b_dda1 0 dc {vref} ac 1
vdrain_dda1         d_dda1 0 {vref+forward-vsd}
xdda1 d_dda1 g_dda1 s_dda1 b_dda1 sg13_lv_pmos w=2000u l=5u ng=200                          $ 10,000 um2 sets 1/f, short L raises gm/ID
hout_dda1           out_dda1 0 vdrain_dda1 1e6

vsource_dda1medium  vdd s_dda1medium {vdd-vref-forward}
vgate_dda1medium    s_dda1medium g_dda1medium dc 0.35
vbulk_dda1medium    b_dda1medium 0 dc {vref} ac 1
vdrain_dda1medium   d_dda1medium 0 {vref+forward-vsd}
xdda1medium d_dda1medium g_dda1medium s_dda1medium b_dda1medium sg13_lv_pmos w=1000u l=10u ng=100   $ same area, rival
hout_dda1medium     out_dda1medium 0 vdrain_dda1medium 1e6

vsource_dda1long    vdd s_dda1long {vdd-vref-forward}
vgate_dda1long      s_dda1long g_dda1long dc 0.35
vbulk_dda1long      b_dda1long 0 dc {vref} ac 1
vdrain_dda1long     d_dda1long 0 {vref+forward-vsd}
xdda1long d_dda1long g_dda1long s_dda1long b_dda1long sg13_lv_pmos w=500u l=20u ng=50           $ same area, rival
hout_dda1long       out_dda1long 0 vdrain_dda1long 1e6

* ============================================================================
* DDA1 input device at 0.10 V and 0.20 V forward bias
* ============================================================================
vsource_forward10   vdd s_forward10 {vdd-vref-0.10}
vgate_forward10     s_forward10 g_forward10 dc 0.35
vbulk_forward10     b_forward10 0 dc {vref}
vdrain_forward10    d_forward10 0 {vref+0.10-vsd}
xforward10 d_forward10 g_forward10 s_forward10 b_forward10 sg13_lv_pmos w=2000u l=5u ng=200   $ as xdda1

vsource_forward20   vdd s_forward20 {vdd-vref-0.20}
vgate_forward20     s_forward20 g_forward20 dc 0.35
vbulk_forward20     b_forward20 0 dc {vref}
vdrain_forward20    d_forward20 0 {vref+0.20-vsd}
xforward20 d_forward20 g_forward20 s_forward20 b_forward20 sg13_lv_pmos w=2000u l=5u ng=200   $ as xdda1

* ============================================================================
* DDA2 input device and a rival geometry
* ============================================================================
vsource_dda2        vdd s_dda2 {vdd-vref-forward}
vgate_dda2          s_dda2 g_dda2 dc 0.35
vbulk_dda2          b_dda2 0 dc {vref} ac 1
vdrain_dda2         d_dda2 0 {vref+forward-vsd}
xdda2 d_dda2 g_dda2 s_dda2 b_dda2 sg13_lv_pmos w=400u l=5u ng=40                            $ 2,000 um2 keeps the summing node light
hout_dda2           out_dda2 0 vdrain_dda2 1e6

vsource_dda2medium  vdd s_dda2medium {vdd-vref-forward}
vgate_dda2medium    s_dda2medium g_dda2medium dc 0.35
vbulk_dda2medium    b_dda2medium 0 dc {vref} ac 1
vdrain_dda2medium   d_dda2medium 0 {vref+forward-vsd}
xdda2medium d_dda2medium g_dda2medium s_dda2medium b_dda2medium sg13_lv_pmos w=200u l=10u ng=20     $ same area, rival
hout_dda2medium     out_dda2medium 0 vdrain_dda2medium 1e6

* ============================================================================
* NMOS mirror load, diode side, and a rival geometry
* ============================================================================
* vdrain follows the gate in the control block, so VDS = VGS.
vgate_load          g_load 0 dc 0.5 ac 1
vdrain_load         d_load 0 dc 0.5
xload d_load g_load 0 0 sg13_lv_nmos w=50u l=40u ng=5                                        $ 2,000 um2, W/L of 1.25 keeps gm low
hout_load           out_load 0 vdrain_load 1e6

vgate_loadwide      g_loadwide 0 dc 0.5 ac 1
vdrain_loadwide     d_loadwide 0 dc 0.5
xloadwide d_loadwide g_loadwide 0 0 sg13_lv_nmos w=100u l=20u ng=10                          $ same area, rival
hout_loadwide       out_loadwide 0 vdrain_loadwide 1e6

.control
set num_threads=1
save v(s_dda1) v(g_dda1) i(vdrain_dda1) i(vbulk_dda1) v(out_dda1)
+ v(s_dda1medium) v(g_dda1medium) i(vdrain_dda1medium) i(vbulk_dda1medium) v(out_dda1medium)
+ v(s_dda1long) v(g_dda1long) i(vdrain_dda1long) i(vbulk_dda1long) v(out_dda1long)
+ v(s_forward10) v(g_forward10) i(vdrain_forward10) i(vbulk_forward10)
+ v(s_forward20) v(g_forward20) i(vdrain_forward20) i(vbulk_forward20)
+ v(s_dda2) v(g_dda2) i(vdrain_dda2) i(vbulk_dda2) v(out_dda2)
+ v(s_dda2medium) v(g_dda2medium) i(vdrain_dda2medium) i(vbulk_dda2medium) v(out_dda2medium)
+ v(g_load) i(vdrain_load) v(out_load)
+ v(g_loadwide) i(vdrain_loadwide) v(out_loadwide)

* gate search
* Newton steps on the gate with gm from the operating point, clamped to
* 50 mV, until the steps sum to under 1 nV (at most twelve). The loop ends on
* an operating point, because a further op from a settled state can fall back
* to source stepping.
repeat 12
  op
  let total = 0
  foreach dev dda1 dda1medium dda1long forward10 forward20 dda2 dda2medium
    set target = 12.5e-6
    strcmp wide $dev dda2
    strcmp narrow $dev dda2medium
    if $wide = 0 | $narrow = 0
      set target = 7.5e-6
    end
    let step = ($target - i(vdrain_{$dev}))/@n.x{$dev}.nsg13_lv_pmos[gm]
    let total = total + abs(step)
  end
  foreach dev load loadwide
    let step = (25e-6 + i(vdrain_{$dev}))/@n.x{$dev}.nsg13_lv_nmos[gm]
    let total = total + abs(step)
  end
  if total lt 1e-9
    break
  end
  foreach dev dda1 dda1medium dda1long forward10 forward20 dda2 dda2medium
    set target = 12.5e-6
    strcmp wide $dev dda2
    strcmp narrow $dev dda2medium
    if $wide = 0 | $narrow = 0
      set target = 7.5e-6
    end
    let step = ($target - i(vdrain_{$dev}))/@n.x{$dev}.nsg13_lv_pmos[gm]
    let step = step - (step gt 0.05)*(step - 0.05) - (step lt -0.05)*(step + 0.05)
    let vsg = v(s_{$dev}) - v(g_{$dev}) + step
    alter vgate_{$dev} dc = vsg
  end
  foreach dev load loadwide
    let step = (25e-6 + i(vdrain_{$dev}))/@n.x{$dev}.nsg13_lv_nmos[gm]
    let step = step - (step gt 0.05)*(step - 0.05) - (step lt -0.05)*(step + 0.05)
    let vgs = v(g_{$dev}) + step
    alter vgate_{$dev} dc = vgs
    alter vdrain_{$dev} dc = vgs
  end
end

* operating points, PMOS
* ibulk is the DC current out of the well, which is the input bias current.
foreach dev dda1 dda1medium dda1long dda2 dda2medium
  let id_ua = i(vdrain_{$dev})*1e6
  let vsg_v = v(s_{$dev}) - v(g_{$dev})
  let gm_us = @n.x{$dev}.nsg13_lv_pmos[gm]*1e6
  let gmb_us = @n.x{$dev}.nsg13_lv_pmos[gmb]*1e6
  let gds_ns = @n.x{$dev}.nsg13_lv_pmos[gds]*1e9
  let gmb_over_gm = gmb_us/gm_us
  let gm_over_id = gm_us/id_ua
  let vsdsat_v = @n.x{$dev}.nsg13_lv_pmos[vdss]
  let ibulk_pa = i(vbulk_{$dev})*1e12
  let white_nv = sqrt(@n.x{$dev}.nsg13_lv_pmos[sid])/(gmb_us*1e-6)*1e9
  let fcorner_hz = @n.x{$dev}.nsg13_lv_pmos[fknee]
  echo "{$dev}_id_ua = $&id_ua"
  echo "{$dev}_vsg_v = $&vsg_v"
  echo "{$dev}_gm_us = $&gm_us"
  echo "{$dev}_gmb_us = $&gmb_us"
  echo "{$dev}_gds_ns = $&gds_ns"
  echo "{$dev}_gmb_over_gm = $&gmb_over_gm"
  echo "{$dev}_gm_over_id = $&gm_over_id"
  echo "{$dev}_vsdsat_v = $&vsdsat_v"
  echo "{$dev}_ibulk_pa = $&ibulk_pa"
  echo "{$dev}_white_nv = $&white_nv"
  echo "{$dev}_fcorner_hz = $&fcorner_hz"
end

* forward bias
foreach dev forward10 forward20
  let id_ua = i(vdrain_{$dev})*1e6
  let vsg_v = v(s_{$dev}) - v(g_{$dev})
  let gmb_over_gm = @n.x{$dev}.nsg13_lv_pmos[gmb]/@n.x{$dev}.nsg13_lv_pmos[gm]
  let ibulk_pa = i(vbulk_{$dev})*1e12
  echo "{$dev}_id_ua = $&id_ua"
  echo "{$dev}_vsg_v = $&vsg_v"
  echo "{$dev}_gmb_over_gm = $&gmb_over_gm"
  echo "{$dev}_ibulk_pa = $&ibulk_pa"
end

* operating points, NMOS
foreach dev load loadwide
  let id_ua = -i(vdrain_{$dev})*1e6
  let vgs_v = v(g_{$dev})
  let gm_us = @n.x{$dev}.nsg13_lv_nmos[gm]*1e6
  let gm_over_id = gm_us/id_ua
  let vov_v = @n.x{$dev}.nsg13_lv_nmos[vgt]
  echo "{$dev}_id_ua = $&id_ua"
  echo "{$dev}_vgs_v = $&vgs_v"
  echo "{$dev}_gm_us = $&gm_us"
  echo "{$dev}_gm_over_id = $&gm_over_id"
  echo "{$dev}_vov_v = $&vov_v"
end

* bulk capacitance
* The imaginary part of the bulk current gives Cbs + Cbd + Cbg with the
* junctions, because gate, source and drain are at AC ground.
ac lin 1 1e3 1e3
foreach dev dda1 dda1medium dda1long dda2 dda2medium
  let cbulk_pf = abs(imag(i(vbulk_{$dev})))/(2*pi*frequency)*1e12
  echo "{$dev}_cbulk_pf = $&cbulk_pf"
end

* bulk-referred noise
* Each noise run leaves its spectrum one plot before the totals. Points fall
* on exact decades from 1 Hz at 10 a decade (index 0, 10, 30, 40).
save inoise_spectrum onoise_spectrum inoise_total onoise_total
foreach dev dda1 dda1medium dda1long dda2 dda2medium
  noise v(out_{$dev}) vbulk_{$dev} dec 10 1 1e5
  setplot previous
  let vn1_uv = inoise_spectrum[0]*1e6
  let vn10_uv = inoise_spectrum[10]*1e6
  let vn1k_nv = inoise_spectrum[30]*1e9
  let vn10k_nv = inoise_spectrum[40]*1e9
  echo "{$dev}_vn1_uv = $&vn1_uv"
  echo "{$dev}_vn10_uv = $&vn10_uv"
  echo "{$dev}_vn1k_nv = $&vn1k_nv"
  echo "{$dev}_vn10k_nv = $&vn10k_nv"
end

* gate-referred noise, NMOS
foreach dev load loadwide
  noise v(out_{$dev}) vgate_{$dev} dec 10 1 1e5
  setplot previous
  let vn1_uv = inoise_spectrum[0]*1e6
  let vn1k_nv = inoise_spectrum[30]*1e9
  echo "{$dev}_vn1_uv = $&vn1_uv"
  echo "{$dev}_vn1k_nv = $&vn1k_nv"
end
.endc
.end
