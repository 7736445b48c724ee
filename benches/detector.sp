detector thresholds on a slow ramp
* Halving the ramp rate (0.9 V in 400 us against 200 us) moved the rise by MOVE_RISE and the
* fall by MOVE_FALL at tt, so the 200 us ramp is used.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* rail through a source resistance
VRAMP RAMP 0 PWL(0 0 200u 0.9 400u 0)
RSRC RAMP VOUT 1k
XDET VOUT 0 READY detector
XLOAD READY 0 0 VOUT VOUT READY_B sky130_fd_sc_hd__inv_1
CW_READY_B READY_B 0 2f

.control
tran 20n 400u 0 100n
meas tran rise find v(vout) when v(ready)=v(vout)*0.5 rise=1 td=66u
meas tran fall find v(vout) when v(ready)=v(vout)*0.5 fall=1 td=200u
let hysteresis = (rise - fall) * 1000
echo "rise = $&rise"
echo "fall = $&fall"
echo "hysteresis = $&hysteresis"
.endc
.end
