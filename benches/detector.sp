detector thresholds on a slow ramp and a brown-out
* Halving the slow ramp (0.32 V in 3 ms against 1.5 ms) moved the rise by -1.5 mV and the slow
* fall by -2.5 mV at tt, and by -1.1 and -5.1 mV at fs_cold, with nominal devices. The rate
* memory makes the slow fall read slightly high. The brown-out falls at 50 mV/us, the fastest
* rate at which the fall is held, since a faster fall lets READY go at a lower rail.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* rail and its 20 pF
* The source ramps the rail up and down, slowly from 0.40 to 0.72 V, where the thresholds lie,
* then charges it again and holds it at 0.9 V. At 3450 us the switch opens and 1 uA discharges
* the 20 pF at 50 mV/us, as in a brown-out.
VRAMP RAMP 0 PWL(0 0 100u 0.4 1600u 0.72 1650u 0.9 1700u 0.72 3200u 0.4 3300u 0 3350u 0.9)
RSRC RAMP SRC 1k
SOPEN SRC VOUT CONNECT 0 RAILSWITCH
.model RAILSWITCH sw vt=0.5 vh=0.1 ron=1 roff=1e12
VCONNECT CONNECT 0 PWL(0 1 3450u 1 3450.01u 0)
IBROWN VOUT 0 PWL(0 0 3450u 0 3450.01u 1u)
XCOUT VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* detector and its load
XDET VOUT 0 READY detector
XLOAD READY 0 0 VOUT VOUT READY_B sky130_fd_sc_hd__inv_1
CW_READY_B READY_B 0 2f

* time-step guide
* Its edges every 50 ns keep the steps short through the brown-out, where the rail moves 2.5 mV
* in each.
VGUIDE GUIDE 0 PULSE(0 1 3450u 10n 10n 40n 100n)
RGUIDE GUIDE 0 1meg

.control
save v(vout) v(ready)
tran 20n 3470u 0 250n

* Preset every figure, since a failed measure keeps its old value
let rise_crossing = -1
let rise = -1
let fall_slow = -1
let fall_brownout = -1
let start_margin = 1

* Read the rise from 0.1 V on, where READY must already be low
let margin = v(ready) - 0.5 * v(vout)
meas tran start_margin find margin at=25u
meas tran rise_crossing find v(vout) when v(ready)=v(vout)*0.5 rise=1 td=25u
meas tran fall_slow find v(vout) when v(ready)=v(vout)*0.5 fall=1 td=1650u
meas tran fall_brownout find v(vout) when v(ready)=v(vout)*0.5 fall=1 td=3450u

* Report an assertion below 0.1 V as a rise at 0.1 V
let rise = rise_crossing
if start_margin >= 0
  echo "detector: READY already above half of VOUT at 0.1 V"
  let rise = 0.1
end

* Print the figures only when every measure succeeded
if rise_crossing < 0 | fall_slow < 0 | fall_brownout < 0
  echo "detector: error: a threshold was not found (rise $&rise_crossing, slow fall $&fall_slow, brown-out fall $&fall_brownout)"
  quit 1
end
let fall = fall_slow
if fall_brownout < fall_slow
  let fall = fall_brownout
end
let hysteresis = (rise - fall_slow) * 1000
echo "rise = $&rise"
echo "fall = $&fall"
echo "hysteresis = $&hysteresis"
echo "fall_slow = $&fall_slow"
echo "fall_brownout = $&fall_brownout"
.endc
.end
