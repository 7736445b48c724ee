detector thresholds on a slow ramp
* Halving the ramp rate (0.9 V in 3.2 ms against 1.6 ms) moved the rise by 1.4 mV and the
* fall by 1.1 mV at tt with nominal devices, so the 1.6 ms ramp is used. A 200 us ramp read
* both thresholds about 9 mV from those of a 3.2 ms ramp, since the starved stage lags a fast rail.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* rail through a source resistance
VRAMP RAMP 0 PWL(0 0 1600u 0.9 3200u 0)
RSRC RAMP VOUT 1k
XDET VOUT 0 READY detector
XLOAD READY 0 0 VOUT VOUT READY_B sky130_fd_sc_hd__inv_1
CW_READY_B READY_B 0 2f

* Thresholds are read from a third of the way up, where the trigger has a defined output.
.control
tran 20n 3200u 0 100n
meas tran rise find v(vout) when v(ready)=v(vout)*0.5 rise=1 td=533u
meas tran fall find v(vout) when v(ready)=v(vout)*0.5 fall=1 td=1600u
let hysteresis = (rise - fall) * 1000
echo "rise = $&rise"
echo "fall = $&fall"
echo "hysteresis = $&hysteresis"
.endc
.end
