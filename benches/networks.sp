gain and MFB networks testbench, ratio and element values at the pins
* ----------------------------------------------------------------------------
* networks.sp            Gain divider ratio and MFB element values
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gain network, out driven by DDA1, ref through 100 Ohm
* ----------------------------------------------------------------------------
vgain_out   gain_out  0          {vref+0.3}
vgain_ref   gain_src  0          {vref}
rgain_ref   gain_src  gain_ref   100
xgain  gain_out  gain_tap  gain_ref  0  gain_network

* ----------------------------------------------------------------------------
* MFB network, sum held at the virtual ground
* ----------------------------------------------------------------------------
vmfb_in     mfb_in    0          dc {vref}  ac 0
vmfb_sum    mfb_sum   0          dc {vref}  ac 0
vmfb_out    mfb_out   0          dc {vref}  ac 0
vmfb_ref    mfb_src   0          dc {vref}  ac 0
rmfb_ref    mfb_src   mfb_ref    100
xmfb  mfb_in  mfb_sum  mfb_out  mfb_ref  0  mfb_network

.control

* gain network
op
let span = v(gain_out) - v(gain_ref)
let ratio = span/(v(gain_tap) - v(gain_ref))
let ru_kohm = span/(-i(vgain_out))/10/1e3
echo "ratio = $&ratio"
echo "ru_kohm = $&ru_kohm"
let residual = abs(i(vgain_out) + i(vgain_ref))
set residual_gain = "$&residual"

* MFB resistors from two DC steps of 0.1 V
* The three resistors form a star around x, which has no pin. The transfer
* conductance between two pins is Gi Gj / (G1 + G2 + G3), and the three
* pairs give each Gi.
alter vmfb_in dc=0.7
op
let t_in_sum = i(vmfb_sum)/0.1
let t_in_out = i(vmfb_out)/0.1
let residual = abs(i(vmfb_in) + i(vmfb_sum) + i(vmfb_out) + i(vmfb_ref))
set residual_in = "$&residual"
set t_in_sum = "$&t_in_sum"
set t_in_out = "$&t_in_out"
alter vmfb_in dc=0.6
alter vmfb_sum dc=0.7
op
let t_sum_out = i(vmfb_out)/0.1
let t_in_sum = $t_in_sum
let t_in_out = $t_in_out
let residual = abs(i(vmfb_in) + i(vmfb_sum) + i(vmfb_out) + i(vmfb_ref))
set residual_sum = "$&residual"
let a1 = t_in_sum*t_in_out/t_sum_out
let a2 = t_in_sum*t_sum_out/t_in_out
let a3 = t_in_out*t_sum_out/t_in_sum
let g_total = (sqrt(a1) + sqrt(a2) + sqrt(a3))^2
let r1_mohm = 1/sqrt(a1*g_total)/1e6
let r2_mohm = 1/sqrt(a2*g_total)/1e6
let r3_mohm = 1/sqrt(a3*g_total)/1e6
echo "r1_mohm = $&r1_mohm"
echo "r2_mohm = $&r2_mohm"
echo "r3_mohm = $&r3_mohm"
set r1_mohm = "$&r1_mohm"
set r2_mohm = "$&r2_mohm"
set r3_mohm = "$&r3_mohm"
alter vmfb_sum dc=0.6

* C1, in, sum and out moved together against ref at 10 Hz
alter vmfb_in acmag=1
alter vmfb_sum acmag=1
alter vmfb_out acmag=1
ac lin 1 10 10
let c1_pf = imag(i(vmfb_ref))/(2*pi*10)/1e-12
echo "c1_pf = $&c1_pf"
set c1_pf = "$&c1_pf"

* C2, out and in in antiphase so that x stays at rest
alter vmfb_sum acmag=0
alter vmfb_in acphase=180
ac lin 1 10 10
let c2_pf = imag(i(vmfb_sum))/(2*pi*10)/1e-12
echo "c2_pf = $&c2_pf"
let c1_pf = $c1_pf
let c_ratio = c1_pf/c2_pf
echo "c_ratio = $&c_ratio"

* response with an ideal amplifier
let r1 = $r1_mohm*1e6
let r2 = $r2_mohm*1e6
let r3 = $r3_mohm*1e6
let c1 = c1_pf*1e-12
let c2 = c2_pf*1e-12
let mfb_f0_khz = 1/(2*pi*sqrt(r2*r3*c1*c2))/1e3
let mfb_q = sqrt(c1/c2)*sqrt(r2*r3)/(r2 + r3 + r2*r3/r1)
let mfb_gain = -r3/r1
echo "mfb_f0_khz = $&mfb_f0_khz"
echo "mfb_q = $&mfb_q"
echo "mfb_gain = $&mfb_gain"

* convergence
let residual_gain = $residual_gain
let residual_in = $residual_in
let residual_sum = $residual_sum
let op_ok = 0
if residual_gain < 1e-12
  if residual_in < 1e-12
    if residual_sum < 1e-12
      let op_ok = 1
    end
  end
end
echo "op_ok = $&op_ok"
.endc
.end
