* meegap psrr: 1 V of AC on VDD, VREF loaded with 10 pF; post gives -20 log |vref/vdd| at
* 1 kHz and at the lowest frequency. RSEL is tied to VDD (or VSS) as a user's pin would be.
.include spice/meegap.spice
VDD vdd 0 DC {vdd} AC 1
ERS rsel 0 vdd 0 {rsel}
X1 vdd 0 rsel vref pb pb meegap_open
Cl vref 0 10p
* optran: the operating point comes from a 200 us power-on transient with no Newton start, so it
* is the state the part powers up into (Newton from a guess can land elsewhere: doc/failures.md).
* Run by hand, the small-signal terms then belong to the transient's last step, so signoff runs
* this deck through `python3 -m meegap.poweron`, which solves it again from a .nodeset of that
* power-on state, its optran line replaced: Newton's method, or where that fails a transient op
* of coarse steps from the same state.
.control
set filetype=binary
optran 0 0 0 200n 200u 0
op
write psrr_op.raw v(vref) v(pb) v(vdd)
ac dec 20 10 100Meg
write psrr.raw v(vref) v(vdd)
.endc
.end
