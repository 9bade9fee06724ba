* Stand-in top for the accuracy command's tests (tests/test_accuracy.py), not the meegap IP:
* the ports of spice/meegap.spice's `meegap` (VDD VSS RSEL VREF) around standin_string, and the
* nodes that the command reads (xopen.va, xopen.vb, xopen.s, xopen.xcore.vtop) at regulating values.
.subckt meegap VDD VSS RSEL VREF
xopen VDD VSS RSEL VREF standin_open
.ends meegap

.subckt standin_open VDD VSS RSEL VREF
xcore VDD VSS tap6 tap8 standin_core
* RSEL selects the tap, as the IP's transmission gates do.
bsel VREF VSS v = v(RSEL, VSS) > v(VDD, VSS) / 2 ? v(tap8, VSS) : v(tap6, VSS)
bva va VSS v = 0.7 * v(tap8, VSS) / 0.8
bvb vb VSS v = 0.7 * v(tap8, VSS) / 0.8
bs s VSS v = 0.002
.ends standin_open

.subckt standin_core VDD VSS TAP6 TAP8
xstring VDD VSS TAP6 TAP8 standin_string
* VTOP 0.8 V, or 0.2 V under VDD while the supply is lower
bvtop vtop VSS v = min(0.8, max(v(VDD, VSS) - 0.2, 0))
.ends standin_core
