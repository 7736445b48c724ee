limiter and detector current at a held output
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* rail held at vdd through a source resistance, ramped in so the detector starts as on a real rail
VRAIL RAIL 0 PWL(0 0 20u {vdd})
RSRC RAIL VOUT 1k
XLIM VOUT 0 limiter
XDET VOUT 0 READY detector
VLOAD LOADRAIL 0 PWL(0 0 20u {vdd})
XLOAD READY 0 0 LOADRAIL LOADRAIL READY_B sky130_fd_sc_hd__inv_1
CW_READY_B READY_B 0 2f

* The load inverter runs from a supply of its own, so that only limiter and detector are counted.
.control
tran 20n 200u 0 200n
let rail_current = -i(VRAIL)
meas tran average avg rail_current from=150u to=200u
meas tran ready_level avg v(ready) from=150u to=200u
let current = average * 1e9
echo "current = $&current"
.endc
.end
