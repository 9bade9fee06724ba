* tian_probe.inc: Tian's two-injection loop probe between PBA (the amplifier's output) and PB
* (the mirror gates), with the runs and raw files that `python3 -m meegap.post loop` reads.
*
* Method: M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal
* stability", IEEE Circuits and Devices 17(1), 2001. The loop of meegap_open is broken at one
* wire, PBA to PB, through which every loop of the reference closes (architecture.md, "Block
* diagram"). The probe is DC-transparent: a 0 V source in series and a 0 A source to ground, so
* the operating point is that of the closed reference.
*
* Use: the deck instantiates `xdut vdd 0 rsel vref pba pb meegap_open` with nodes named vdd,
* vref, pba and pb at its top, holds no AC source and no analysis of its own, and includes this
* file. Its .control block runs, in the run folder, with filetype binary:
*   op                          -> loop_op.raw  v(vref) v(pb) v(vdd)   (F8 plausibility)
*   ac, 1 V AC in vtian         -> tian_v.raw   v(pb) i(vtian)         (voltage injection)
*   ac, 1 A AC in itian         -> tian_i.raw   v(pb) i(vtian)         (current injection)
* both .ac runs over 0.1 Hz..1 GHz, 50 points a decade. The lowest point is taken as DC, which
* holds while the dominant pole (at PB) lies well above 0.1 Hz; |T| must be below 1 at the top.
*
* Sign conventions (checked on a synthetic two-pole loop, tests/test_loop_ngspice.py):
* vtian's + node is PB, so in the voltage run v(pb) - v(pba) = 1; i(vtian) is ngspice's current
* from PB through the source to PBA. itian draws 1 A AC from PB to ground. With
* v1, v2 = v(pb) and i1, i2 = -i(vtian) of the voltage and current runs,
*   D = 2 (i1 v2 - v1 i2) + v1 + i2,   T = D / (1 - D)   (Tian's formula),
* and T is the return ratio: large and positive at DC for a stable negative-feedback loop,
* PM = 180 + phase(T) at |T| = 1, phase unwrapped from DC (meegap/measure.py, loop_margins).

vtian pb pba dc 0 ac 1
itian pb 0 dc 0 ac 0

* optran: the operating point comes from a 200 us power-on transient with no Newton start, so it
* is the state the part powers up into (Newton from a guess can land elsewhere: doc/failures.md).
* Run by hand, the small-signal terms then belong to the transient's last step, so signoff runs
* this deck through `python3 -m meegap.poweron`, which solves it again from a .nodeset of that
* power-on state, its optran line replaced: Newton's method, or where that fails a transient op
* of coarse steps from the same state.
.control
set filetype=binary
save v(vref) v(pb) v(vdd) i(vtian)
optran 0 0 0 200n 200u 0
op
write loop_op.raw v(vref) v(pb) v(vdd)
ac dec 50 0.1 1g
write tian_v.raw v(pb) i(vtian)
alter vtian acmag=0
alter itian acmag=1
ac dec 50 0.1 1g
write tian_i.raw v(pb) i(vtian)
alter vtian acmag=1
alter itian acmag=0
.endc
