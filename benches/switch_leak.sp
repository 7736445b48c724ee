multiplier switches and shorts, off leakage

* Every node is held at its level for a rail of {rail}: stage k at k/4 of it, pump nodes
* halfway between. An off trim group's DC node and, at the low range, an idle range diode's
* DC node sit at their pump level, so the diode carries nothing and the off switch carries
* its leakage alone. In the high range each range diode's DC node is at the far side of its
* switch, so the off short sees the diode's whole bias.
.param rail=0.72

* held nodes
VVOUT VOUT 0 {rail}
VN1 N1 0 {0.25 * rail}
VN2 N2 0 {0.5 * rail}
VN3 N3 0 {0.75 * rail}
VRF RF 0 0
VA1 xm.a1 0 {0.125 * rail}
VA2 xm.a2 0 {0.375 * rail}
VA3 xm.a3 0 {0.625 * rail}
VA4 xm.a4 0 {0.875 * rail}
VAR1 xm.ar1 0 {0.125 * rail}
VAR2 xm.ar2 0 {0.375 * rail}
VAR3 xm.ar3 0 {0.625 * rail}
VAR4 xm.ar4 0 {0.875 * rail}

* line levels from LOW, 1 at the low range with code 0 and 0 in the high range with code 7
VLOW LOW 0 1
BB B 0 V = (1 - V(LOW)) * V(VOUT) - V(LOW) * 0.25
BBN BN 0 V = V(LOW) * V(VOUT)
BR R 0 V = (1 - V(LOW)) * V(VOUT) - V(LOW) * 0.25
BRN RN 0 V = V(LOW) * V(VOUT) - (1 - V(LOW)) * 0.25
BRNP RNP 0 V = V(LOW) * V(VOUT)

* DC nodes of the trim groups and the range diodes, at their pump levels for the low range
VD1G0 xm.d1g0 0 {0.125 * rail}
VD1G1 xm.d1g1 0 {0.125 * rail}
VD1G2 xm.d1g2 0 {0.125 * rail}
VD2G0 xm.d2g0 0 {0.125 * rail}
VD2G1 xm.d2g1 0 {0.125 * rail}
VD2G2 xm.d2g2 0 {0.125 * rail}
VD3G0 xm.d3g0 0 {0.375 * rail}
VD3G1 xm.d3g1 0 {0.375 * rail}
VD3G2 xm.d3g2 0 {0.375 * rail}
VD4G0 xm.d4g0 0 {0.375 * rail}
VD4G1 xm.d4g1 0 {0.375 * rail}
VD4G2 xm.d4g2 0 {0.375 * rail}
VD5G0 xm.d5g0 0 {0.625 * rail}
VD5G1 xm.d5g1 0 {0.625 * rail}
VD5G2 xm.d5g2 0 {0.625 * rail}
VD6G0 xm.d6g0 0 {0.625 * rail}
VD6G1 xm.d6g1 0 {0.625 * rail}
VD6G2 xm.d6g2 0 {0.625 * rail}
VD7G0 xm.d7g0 0 {0.875 * rail}
VD7G1 xm.d7g1 0 {0.875 * rail}
VD7G2 xm.d7g2 0 {0.875 * rail}
VD8G0 xm.d8g0 0 {0.875 * rail}
VD8G1 xm.d8g1 0 {0.875 * rail}
VD8G2 xm.d8g2 0 {0.875 * rail}
VD1R xm.d1r 0 {0.125 * rail}
VD2R xm.d2r 0 {0.125 * rail}
VD3R xm.d3r 0 {0.375 * rail}
VD4R xm.d4r 0 {0.375 * rail}
VD5R xm.d5r 0 {0.625 * rail}
VD6R xm.d6r 0 {0.625 * rail}
VD7R xm.d7r 0 {0.875 * rail}
VD8R xm.d8r 0 {0.875 * rail}

XM RF VOUT 0 N1 N2 N3 B B B BN BN BN R RN RNP multiplier

.control
set noaskquit
let trim_leak = 0
let switch_leak = 0
let short_leak = 0
let leak_share_pct = 0
* group means at code 7 (nA): trim groups of 3.2, 6.4 and 12.8 of 24.8 units at 1 uA,
* the range bank's 6.4 of 31.2 units at 10 uA
let mean_g0 = 1000 * 3.2 / 24.8
let mean_g1 = 1000 * 6.4 / 24.8
let mean_g2 = 1000 * 12.8 / 24.8
let mean_bank = 10000 * 6.4 / 31.2
foreach level 0.3 0.72 1.9
  alterparam rail = $level
  reset

  * low range, code 0: trim groups and range switches off
  alter VLOW dc = 1
  let v = 0.125 * $level
  alter VD1G0 dc = $&v
  let v = 0.125 * $level
  alter VD1G1 dc = $&v
  let v = 0.125 * $level
  alter VD1G2 dc = $&v
  let v = 0.125 * $level
  alter VD2G0 dc = $&v
  let v = 0.125 * $level
  alter VD2G1 dc = $&v
  let v = 0.125 * $level
  alter VD2G2 dc = $&v
  let v = 0.375 * $level
  alter VD3G0 dc = $&v
  let v = 0.375 * $level
  alter VD3G1 dc = $&v
  let v = 0.375 * $level
  alter VD3G2 dc = $&v
  let v = 0.375 * $level
  alter VD4G0 dc = $&v
  let v = 0.375 * $level
  alter VD4G1 dc = $&v
  let v = 0.375 * $level
  alter VD4G2 dc = $&v
  let v = 0.625 * $level
  alter VD5G0 dc = $&v
  let v = 0.625 * $level
  alter VD5G1 dc = $&v
  let v = 0.625 * $level
  alter VD5G2 dc = $&v
  let v = 0.625 * $level
  alter VD6G0 dc = $&v
  let v = 0.625 * $level
  alter VD6G1 dc = $&v
  let v = 0.625 * $level
  alter VD6G2 dc = $&v
  let v = 0.875 * $level
  alter VD7G0 dc = $&v
  let v = 0.875 * $level
  alter VD7G1 dc = $&v
  let v = 0.875 * $level
  alter VD7G2 dc = $&v
  let v = 0.875 * $level
  alter VD8G0 dc = $&v
  let v = 0.875 * $level
  alter VD8G1 dc = $&v
  let v = 0.875 * $level
  alter VD8G2 dc = $&v
  let v = 0.125 * $level
  alter VD1R dc = $&v
  let v = 0.125 * $level
  alter VD2R dc = $&v
  let v = 0.375 * $level
  alter VD3R dc = $&v
  let v = 0.375 * $level
  alter VD4R dc = $&v
  let v = 0.625 * $level
  alter VD5R dc = $&v
  let v = 0.625 * $level
  alter VD6R dc = $&v
  let v = 0.875 * $level
  alter VD7R dc = $&v
  let v = 0.875 * $level
  alter VD8R dc = $&v
  op
  let i_s1g0 = abs(@m.xm.xs1g0.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s1g0)
  let leak_share_pct = max(leak_share_pct, 100 * i_s1g0 / mean_g0)
  let i_s1g1 = abs(@m.xm.xs1g1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s1g1)
  let leak_share_pct = max(leak_share_pct, 100 * i_s1g1 / mean_g1)
  let i_s1g2 = abs(@m.xm.xs1g2.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s1g2)
  let leak_share_pct = max(leak_share_pct, 100 * i_s1g2 / mean_g2)
  let i_s2g0 = abs(@m.xm.xs2g0.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s2g0)
  let leak_share_pct = max(leak_share_pct, 100 * i_s2g0 / mean_g0)
  let i_s2g1 = abs(@m.xm.xs2g1.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s2g1)
  let leak_share_pct = max(leak_share_pct, 100 * i_s2g1 / mean_g1)
  let i_s2g2 = abs(@m.xm.xs2g2.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s2g2)
  let leak_share_pct = max(leak_share_pct, 100 * i_s2g2 / mean_g2)
  let i_s3g0 = abs(@m.xm.xs3g0.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s3g0)
  let leak_share_pct = max(leak_share_pct, 100 * i_s3g0 / mean_g0)
  let i_s3g1 = abs(@m.xm.xs3g1.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s3g1)
  let leak_share_pct = max(leak_share_pct, 100 * i_s3g1 / mean_g1)
  let i_s3g2 = abs(@m.xm.xs3g2.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s3g2)
  let leak_share_pct = max(leak_share_pct, 100 * i_s3g2 / mean_g2)
  let i_s4g0 = abs(@m.xm.xs4g0.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s4g0)
  let leak_share_pct = max(leak_share_pct, 100 * i_s4g0 / mean_g0)
  let i_s4g1 = abs(@m.xm.xs4g1.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s4g1)
  let leak_share_pct = max(leak_share_pct, 100 * i_s4g1 / mean_g1)
  let i_s4g2 = abs(@m.xm.xs4g2.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s4g2)
  let leak_share_pct = max(leak_share_pct, 100 * i_s4g2 / mean_g2)
  let i_s5g0 = abs(@m.xm.xs5g0.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s5g0)
  let leak_share_pct = max(leak_share_pct, 100 * i_s5g0 / mean_g0)
  let i_s5g1 = abs(@m.xm.xs5g1.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s5g1)
  let leak_share_pct = max(leak_share_pct, 100 * i_s5g1 / mean_g1)
  let i_s5g2 = abs(@m.xm.xs5g2.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s5g2)
  let leak_share_pct = max(leak_share_pct, 100 * i_s5g2 / mean_g2)
  let i_s6g0 = abs(@m.xm.xs6g0.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s6g0)
  let leak_share_pct = max(leak_share_pct, 100 * i_s6g0 / mean_g0)
  let i_s6g1 = abs(@m.xm.xs6g1.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s6g1)
  let leak_share_pct = max(leak_share_pct, 100 * i_s6g1 / mean_g1)
  let i_s6g2 = abs(@m.xm.xs6g2.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s6g2)
  let leak_share_pct = max(leak_share_pct, 100 * i_s6g2 / mean_g2)
  let i_s7g0 = abs(@m.xm.xs7g0.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s7g0)
  let leak_share_pct = max(leak_share_pct, 100 * i_s7g0 / mean_g0)
  let i_s7g1 = abs(@m.xm.xs7g1.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s7g1)
  let leak_share_pct = max(leak_share_pct, 100 * i_s7g1 / mean_g1)
  let i_s7g2 = abs(@m.xm.xs7g2.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s7g2)
  let leak_share_pct = max(leak_share_pct, 100 * i_s7g2 / mean_g2)
  let i_s8g0 = abs(@m.xm.xs8g0.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s8g0)
  let leak_share_pct = max(leak_share_pct, 100 * i_s8g0 / mean_g0)
  let i_s8g1 = abs(@m.xm.xs8g1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s8g1)
  let leak_share_pct = max(leak_share_pct, 100 * i_s8g1 / mean_g1)
  let i_s8g2 = abs(@m.xm.xs8g2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
  let trim_leak = max(trim_leak, i_s8g2)
  let leak_share_pct = max(leak_share_pct, 100 * i_s8g2 / mean_g2)
  let i_s1r = abs(@m.xm.xs1r.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9
  let switch_leak = max(switch_leak, i_s1r)
  let leak_share_pct = max(leak_share_pct, 100 * i_s1r / mean_bank)
  let i_s2r = abs(@m.xm.xs2r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let switch_leak = max(switch_leak, i_s2r)
  let leak_share_pct = max(leak_share_pct, 100 * i_s2r / mean_bank)
  let i_s3r = abs(@m.xm.xs3r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let switch_leak = max(switch_leak, i_s3r)
  let leak_share_pct = max(leak_share_pct, 100 * i_s3r / mean_bank)
  let i_s4r = abs(@m.xm.xs4r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let switch_leak = max(switch_leak, i_s4r)
  let leak_share_pct = max(leak_share_pct, 100 * i_s4r / mean_bank)
  let i_s5r = abs(@m.xm.xs5r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let switch_leak = max(switch_leak, i_s5r)
  let leak_share_pct = max(leak_share_pct, 100 * i_s5r / mean_bank)
  let i_s6r = abs(@m.xm.xs6r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let switch_leak = max(switch_leak, i_s6r)
  let leak_share_pct = max(leak_share_pct, 100 * i_s6r / mean_bank)
  let i_s7r = abs(@m.xm.xs7r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let switch_leak = max(switch_leak, i_s7r)
  let leak_share_pct = max(leak_share_pct, 100 * i_s7r / mean_bank)
  let i_s8r = abs(@m.xm.xs8r.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
  let switch_leak = max(switch_leak, i_s8r)
  let leak_share_pct = max(leak_share_pct, 100 * i_s8r / mean_bank)
  echo "rail $level V, low range, off trim switches (nA): " $&i_s1g0 $&i_s1g1 $&i_s1g2 $&i_s2g0 $&i_s2g1 $&i_s2g2 $&i_s3g0 $&i_s3g1 $&i_s3g2 $&i_s4g0 $&i_s4g1 $&i_s4g2 $&i_s5g0 $&i_s5g1 $&i_s5g2 $&i_s6g0 $&i_s6g1 $&i_s6g2 $&i_s7g0 $&i_s7g1 $&i_s7g2 $&i_s8g0 $&i_s8g1 $&i_s8g2
  echo "rail $level V, low range, off range switches (nA): " $&i_s1r $&i_s2r $&i_s3r $&i_s4r $&i_s5r $&i_s6r $&i_s7r $&i_s8r

  * high range, code 7: shorts off, range diodes' DC nodes at the far side of their switches
  alter VLOW dc = 0
  let v = 0 * $level
  alter VD1G0 dc = $&v
  let v = 0 * $level
  alter VD1G1 dc = $&v
  let v = 0 * $level
  alter VD1G2 dc = $&v
  let v = 0.25 * $level
  alter VD2G0 dc = $&v
  let v = 0.25 * $level
  alter VD2G1 dc = $&v
  let v = 0.25 * $level
  alter VD2G2 dc = $&v
  let v = 0.25 * $level
  alter VD3G0 dc = $&v
  let v = 0.25 * $level
  alter VD3G1 dc = $&v
  let v = 0.25 * $level
  alter VD3G2 dc = $&v
  let v = 0.5 * $level
  alter VD4G0 dc = $&v
  let v = 0.5 * $level
  alter VD4G1 dc = $&v
  let v = 0.5 * $level
  alter VD4G2 dc = $&v
  let v = 0.5 * $level
  alter VD5G0 dc = $&v
  let v = 0.5 * $level
  alter VD5G1 dc = $&v
  let v = 0.5 * $level
  alter VD5G2 dc = $&v
  let v = 0.75 * $level
  alter VD6G0 dc = $&v
  let v = 0.75 * $level
  alter VD6G1 dc = $&v
  let v = 0.75 * $level
  alter VD6G2 dc = $&v
  let v = 0.75 * $level
  alter VD7G0 dc = $&v
  let v = 0.75 * $level
  alter VD7G1 dc = $&v
  let v = 0.75 * $level
  alter VD7G2 dc = $&v
  let v = 1 * $level
  alter VD8G0 dc = $&v
  let v = 1 * $level
  alter VD8G1 dc = $&v
  let v = 1 * $level
  alter VD8G2 dc = $&v
  let v = 0 * $level
  alter VD1R dc = $&v
  let v = 0.25 * $level
  alter VD2R dc = $&v
  let v = 0.25 * $level
  alter VD3R dc = $&v
  let v = 0.5 * $level
  alter VD4R dc = $&v
  let v = 0.5 * $level
  alter VD5R dc = $&v
  let v = 0.75 * $level
  alter VD6R dc = $&v
  let v = 0.75 * $level
  alter VD7R dc = $&v
  let v = 1 * $level
  alter VD8R dc = $&v
  op
  let i_k1r = abs(@m.xm.xk1r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let short_leak = max(short_leak, i_k1r)
  let leak_share_pct = max(leak_share_pct, 100 * i_k1r / mean_bank)
  let i_k2r = abs(@m.xm.xk2r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let short_leak = max(short_leak, i_k2r)
  let leak_share_pct = max(leak_share_pct, 100 * i_k2r / mean_bank)
  let i_k3r = abs(@m.xm.xk3r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let short_leak = max(short_leak, i_k3r)
  let leak_share_pct = max(leak_share_pct, 100 * i_k3r / mean_bank)
  let i_k4r = abs(@m.xm.xk4r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let short_leak = max(short_leak, i_k4r)
  let leak_share_pct = max(leak_share_pct, 100 * i_k4r / mean_bank)
  let i_k5r = abs(@m.xm.xk5r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let short_leak = max(short_leak, i_k5r)
  let leak_share_pct = max(leak_share_pct, 100 * i_k5r / mean_bank)
  let i_k6r = abs(@m.xm.xk6r.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let short_leak = max(short_leak, i_k6r)
  let leak_share_pct = max(leak_share_pct, 100 * i_k6r / mean_bank)
  let i_k7n = abs(@m.xm.xk7n.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let short_leak = max(short_leak, i_k7n)
  let leak_share_pct = max(leak_share_pct, 100 * i_k7n / mean_bank)
  let i_k8n = abs(@m.xm.xk8n.msky130_fd_pr__nfet_03v3_nvt[id]) * 1e9
  let short_leak = max(short_leak, i_k8n)
  let leak_share_pct = max(leak_share_pct, 100 * i_k8n / mean_bank)
  echo "rail $level V, high range, off shorts (nA): " $&i_k1r $&i_k2r $&i_k3r $&i_k4r $&i_k5r $&i_k6r $&i_k7n $&i_k8n
end

echo "switch_leak = $&switch_leak"
echo "short_leak = $&short_leak"
echo "trim_leak = $&trim_leak"
echo "leak_share_pct = $&leak_share_pct"
.endc
.end
