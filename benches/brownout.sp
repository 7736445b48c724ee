brown-out dip and recovery of the whole IP
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Carrier through 50 ohm, at the amplitude that rect sets at sf_hot for 200 mV at RFIN
VSRC SRC 0 DC 0 SIN(0 0.2071 10MEG)
RSRC SRC RFIN 50

* IP at code 0, low range
XRF RFIN RF 0 rf_coupling
XMULT RF VOUT 0 N1 N2 N3 B0 B1 B2 BN0 BN1 BN2 R RN RNP multiplier
XSEL 0 0 0 0 RF VOUT 0 B0 B1 B2 BN0 BN1 BN2 R RN RNP range_select
XLIM VOUT 0 limiter
XDET VOUT 0 READY detector

* Output capacitor, load and the kit inverter on READY
XCOUT VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
ILOAD VOUT 0 1u
XLOAD READY 0 0 VOUT VOUT READY_B sky130_fd_sc_hd__inv_1
CW_READY_B READY_B 0 2f

* Dip: 2 kohm across the rail from 40 to 60 us holds it within a few millivolts of ground,
* below the release level, without driving it negative as a current source would
VDIP DIP 0 PWL(0 0 40u 0 40.1u 1 60u 1 60.1u 0)
BDIP VOUT 0 I = V(DIP) * max(V(VOUT), 0) / 2k

* Start near the settled levels of rect at sf_hot, code 0, with the lines released
.ic v(vout)=0.538 v(n1)=0.135 v(n2)=0.27 v(n3)=0.40 v(xsel.off)=-0.44 v(xsel.hold)=-0.44
+ v(b0)=-0.44 v(b1)=-0.44 v(b2)=-0.44 v(r)=-0.44 v(rn)=0.538 v(xsel.rnl)=0.538

.options method=gear
.control
save v(vout) v(ready) v(xsel.off) v(xsel.hold) v(b0) v(b2) v(r) v(rn) v(bn0)
tran 2n 200u 0 2n uic

* Levels before the dip, during it and after the recovery
meas tran vout_before avg v(vout) from=35u to=40u
meas tran vout_dip min v(vout) from=40u to=80u
meas tran vout_after avg v(vout) from=195u to=200u
meas tran off_before avg v(xsel.off) from=35u to=40u
meas tran off_dip max v(xsel.off) from=40u to=80u
meas tran off_after avg v(xsel.off) from=195u to=200u
meas tran hold_dip max v(xsel.hold) from=40u to=80u
meas tran hold_after avg v(xsel.hold) from=195u to=200u
meas tran b2_dip max v(b2) from=40u to=80u
meas tran r_dip max v(r) from=40u to=80u
meas tran b2_after avg v(b2) from=195u to=200u
meas tran r_after avg v(r) from=195u to=200u
meas tran rn_after avg v(rn) from=195u to=200u
meas tran bn0_after avg v(bn0) from=195u to=200u
meas tran ready_after avg v(ready) from=195u to=200u
meas tran back when v(vout)=0.5 rise=1 td=60u
let recovery = (back - 60u) * 1e6
echo "recovery = $&recovery"
.endc
.end
