range bank switches, off leakage
* Every multiplier node is held at its level for a 0.72 V output: stage k at k/4 of it, pump
* nodes halfway between. At the low range each idle range diode's DC node is held at its pump
* level, which its short gives it, so the diode and the short carry nothing and the off range
* switch carries its leakage alone. At the high range the DC node is held at the level of its
* switch's far side. Currents are read at each switch's drain.

* held nodes
VVOUT VOUT 0 0.72
VN1 N1 0 0.18
VN2 N2 0 0.36
VN3 N3 0 0.54
VRF RF 0 0
VA1 xm.a1 0 0.09
VA2 xm.a2 0 0.27
VA3 xm.a3 0 0.45
VA4 xm.a4 0 0.63
VAR1 xm.ar1 0 0.09
VAR2 xm.ar2 0 0.27
VAR3 xm.ar3 0 0.45
VAR4 xm.ar4 0 0.63

* code 7, range pins from two sources so that one alter moves the range
VB B 0 0.72
VBN BN 0 0
VR R 0 0
VRN RN 0 0.72

* idle DC nodes, at their pump levels for the low range
VD1 xm.d1r 0 0.09
VD2 xm.d2r 0 0.09
VD3 xm.d3r 0 0.27
VD4 xm.d4r 0 0.27
VD5 xm.d5r 0 0.45
VD6 xm.d6r 0 0.45
VD7 xm.d7r 0 0.63
VD8 xm.d8r 0 0.63

XM RF VOUT 0 N1 N2 N3 B B B BN BN BN R RN multiplier

.control
set noaskquit

* low range: range switches off
op
let s1 = abs(@m.xm.xs1r.msky130_fd_pr__nfet_01v8_lvt[id])
let s2 = abs(@m.xm.xs2r.msky130_fd_pr__nfet_03v3_nvt[id])
let s3 = abs(@m.xm.xs3r.msky130_fd_pr__nfet_03v3_nvt[id])
let s4 = abs(@m.xm.xs4r.msky130_fd_pr__nfet_03v3_nvt[id])
let s5 = abs(@m.xm.xs5r.msky130_fd_pr__nfet_03v3_nvt[id])
let s6 = abs(@m.xm.xs6r.msky130_fd_pr__nfet_03v3_nvt[id])
let s7 = abs(@m.xm.xs7r.msky130_fd_pr__nfet_03v3_nvt[id])
let s8 = abs(@m.xm.xs8r.msky130_fd_pr__pfet_01v8_lvt[id])
let switch_leak = s1
foreach value $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8
  if $value > switch_leak
    let switch_leak = $value
  end
end
let switch_leak_na = switch_leak * 1e9
echo "switch currents (A): $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8"
echo "switch_leak = $&switch_leak_na"

* high range: shorts off, DC nodes at the far side of their switches
alter VR dc = 0.72
alter VRN dc = 0
alter VD1 dc = 0
alter VD2 dc = 0.18
alter VD3 dc = 0.18
alter VD4 dc = 0.36
alter VD5 dc = 0.36
alter VD6 dc = 0.54
alter VD7 dc = 0.54
alter VD8 dc = 0.72
op
let k1 = abs(@m.xm.xk1r.msky130_fd_pr__nfet_03v3_nvt[id])
let k2 = abs(@m.xm.xk2r.msky130_fd_pr__nfet_03v3_nvt[id])
let k3 = abs(@m.xm.xk3r.msky130_fd_pr__nfet_03v3_nvt[id])
let k4 = abs(@m.xm.xk4r.msky130_fd_pr__nfet_03v3_nvt[id])
let k5 = abs(@m.xm.xk5r.msky130_fd_pr__nfet_03v3_nvt[id])
let k6 = abs(@m.xm.xk6r.msky130_fd_pr__nfet_03v3_nvt[id])
let k7 = abs(@m.xm.xk7r.msky130_fd_pr__pfet_01v8_lvt[id])
let k8 = abs(@m.xm.xk8r.msky130_fd_pr__pfet_01v8_lvt[id])
let short_leak = k1
foreach value $&k2 $&k3 $&k4 $&k5 $&k6 $&k7 $&k8
  if $value > short_leak
    let short_leak = $value
  end
end
let short_leak_na = short_leak * 1e9
echo "short currents (A): $&k1 $&k2 $&k3 $&k4 $&k5 $&k6 $&k7 $&k8"
echo "short_leak = $&short_leak_na"
.endc
.end
