limiter knee and leakage on a forced rail
VRAIL VOUT 0 1
XLIM VOUT 0 limiter

.control
dc VRAIL 0.7 2.0 0.002
let current = -i(VRAIL)
meas dc knee_level find v(vout) when current=1m
meas dc current_1v0 find current at=1.0
meas dc current_0v8 find current at=0.8
let leak_1v0 = current_1v0 * 1e9
let leak_0v8 = current_0v8 * 1e9
echo "knee = $&knee_level"
echo "leak_1v0 = $&leak_1v0"
echo "leak_0v8 = $&leak_0v8"
.endc
.end
