Design review table
===================

Every case raised at the design reviews of meegap, with its severity, the fix or the reason for
none, and the test or run that covers it. Severity is *high* where a binding row of the meegap
specification would fail or pass on a wrong circuit, *medium* where a figure or a check would be
wrong without a row changing, and *low* for the project's form. Rows are those of
``signoff/meegap.toml`` and ``signoff/mg_core.toml``; figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 33 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - M3 copies M1 at another drain voltage, so the loop cannot carry line regulation or PSRR
     - high
     - Cascodes MC1 and MC2 hold M1 and M2 at M3's drain voltage, with the gate set by MR at
       the same current density (``spice/mg_core.spice``)
     - rows ``line`` and ``psrr`` at tt, slow and fast
   * - F2
     - M3 runs out of headroom hot (slow, 125 C, 1.08 V), so VREF sags
     - high
     - Mirror units of W/L 0.33 (3/9 um) keep M3 out of the saturation edge hot, and equal VSD
       lets the loop cancel what is left
     - rows ``tempco`` at slow, ``line`` and ``psrr`` at slow, 125 C
   * - F3
     - The n/p pair handover fell inside the regulating common mode, so the offset moves with
       temperature and supply
     - high
     - Switch reference low, so the handover ends below 0.32 V and the nMOS pair alone works in
       regulation
     - rows ``amp_handover`` and ``amp_gm_spread`` (bench ``amp``); ``make mc`` tempco and line
       per sample (``doc/characterisation.md``)
   * - F4
     - Finite amplifier gain leaks supply into VREF
     - medium
     - Amplifier output referred to VDD, DC gain at least 60 dB at PB's whole range
     - rows ``line``, ``amp_gain`` and ``amp_gain_top``
   * - F5
     - The model equation could not meet 2 mV
     - high
     - Each term of the model from a block simulation at the loop's own conditions and corner:
       ΔVBE in VT with a quadratic in T, Vos with the amplifier loaded by the mirror's gate
       current, k31 from the mirror at its own drain voltages, Q3 attached to the groups
     - row ``model`` at tt, slow and fast, both ranges (``doc/model.md``); the dense sweeps of
       ``make model`` in ``model/meegap_*.mod``
   * - F6
     - Process spread of VBE unbudgeted, and corners that cancelled it
     - high
     - Corners add the shifts (slow: hbt wcs with res bcs; fast: hbt bcs with res wcs); R2/R1 =
       7.47 centres the slope between them
     - row ``tempco`` at slow and fast; ``make corners`` at ``slow_mos`` and ``fast_mos``
       (``doc/characterisation.md``)
   * - F7
     - The start-up verdict could not tell a regulating state from one settled elsewhere
     - high
     - ``degenerate`` is 0 only when the end state matches the steered operating point, V(S) is
       low and VREF is flat over 20 us; a truncated raw file fails
     - rows ``startup`` and ``degenerate``; cases ``startup_*`` in ``tests/cases/``;
       ``make startup-ramps``
   * - F8
     - A dead operating point passed the DC and AC figures, and the phase margin was undefined
       with no crossing
     - high
     - Plausibility before any figure; the phase margin needs a positive DC return ratio of at
       least 20 dB, an unwrapped phase and a crossing
     - cases ``*_dead``, ``loop_below_0db``, ``loop_inverted``, ``loop_two_crossings``,
       ``loop_open_top`` (``tests/test_post.py``, ``tests/test_measure.py``)
   * - F9
     - MSB leaks into PB at 125 C
     - medium
     - MSB small and long, MSC much stronger than MSA
     - rows ``msb_leak`` and ``start_node`` at every corner
   * - F10
     - The settling budget was wrong (the whole string drives the load in the 0.8 V range)
     - medium
     - Budget redone with the string's resistance and PB's slew at the worst corner
     - row ``startup`` at every corner
   * - F11
     - Mismatch was sampled only cold and at 1.08 V
     - medium
     - ``make mc`` runs tempco and line on each of its samples. Line holds in every sample;
       tempco exceeds 60 ppm/C in 3 of 40 samples in each range, listed in ``signoff/pending``
     - ``make mc`` (``doc/characterisation.md``)
   * - 4.1
     - The plain mirror cannot reach 45 dB PSRR at 1.08 V and 125 C
     - high
     - The cascodes of F1
     - row ``psrr`` at every corner
   * - 4.2
     - No row holds VREF at 0.60 V or 0.80 V, so a string a few per cent short passes
     - high
     - Rows on the absolute VREF at tt and in a band at every corner
     - rows ``vref_0v6``, ``vref_0v8``, ``vref_band_*``
   * - 4.3
     - Line, PSRR and start-up never signed off on the extracted core
     - high
     - ``mg_core`` gets its layout and C extraction in ``signoff/meegap.toml``, so every row
       there simulates the extracted core
     - every row of ``signoff/meegap.toml``, its status saying extracted
   * - R1
     - The project did not stand alone (files sent the reader elsewhere)
     - low
     - The specification is cited by title and section, the design story is in ``doc/``
     - none: a form fix, not a check
   * - R2
     - Two document folders, and the review table was prose
     - low
     - One folder, ``doc/``, and this table
     - none: a form fix
   * - R3
     - File heads summarised ports, equations and steps
     - low
     - One short line at the top; the story moved to ``doc/benches.md``, ``doc/blocks.md`` and
       ``doc/core.md``
     - none: a form fix
   * - R4
     - The ngspice runner was hidden in the accuracy bench
     - low
     - ``meegap/ngspice.py`` runs ngspice for both command benches
     - ``tests/test_ngspice.py``
   * - R5
     - No planted circuit fault was caught
     - medium
     - A start-up slip planted (``tests/faults/msc_gate_vss.patch``, MSC's gate on VSS). The
       compensation fault ``cc_tenth`` stays a listed miss, because PB carries about 6 pF of
       mirror gates besides the 5 pF and the margin stays above 50 deg
     - the fault's run in ``signoff run signoff/meegap.toml`` (row ``degenerate``)
   * - R6
     - VREF overshoots towards the rail at power-up
     - medium
     - The startup bench prints the peak VREF and the time above 1.1 times nominal. No row
       limits them, and none was lowered
     - bench ``startup`` (``vref_peak_v``, ``over_us``); README results
   * - R7
     - Accuracy margin is thin (worst sample 3.6-3.7% against 4%)
     - medium
     - Mean, sigma and worst given; the drawn core's separate units simulate with their own
       mismatch draws
     - ``make mc`` (``doc/characterisation.md``); row ``accuracy``
   * - R8
     - No locked rows on the main function
     - high
     - Locked rows ``vref_0v6``, ``vref_0v8`` and ``vref_band_*``; the project's own copies dropped
     - those rows
   * - G1
     - The locked VREF rows clashed with the project's own rows of the same names
     - high
     - The project's rows dropped before the lock was copied
     - ``signoff run signoff/meegap.toml`` (a clash ends in SIGNOFF ERROR)
   * - G2
     - The extracted core loses ``selft=0`` on every npn13G2
     - high
     - ``make pex`` writes Magic's netlist with ``selft=0`` on every npn13G2, and both
       configurations name it (``doc/core.md``, "Sign-off"). Without it tempco stalled at slow,
       -35 C (``doc/failures.md``, entry 23)
     - every row of both configurations on that netlist; ``startup`` at slow, -40 C
   * - G3
     - A wrong Q2 count is caught by no row
     - medium
     - The second circuit fault leaves out one of R1's five branches instead
     - ``tests/faults/r1_branch_open.patch``, caught by row ``vref_0v8``; its ratio in the model
       is checked by ``tests/test_model.py``
   * - G4
     - The crossing corners could not run outside CI as planned
     - medium
     - A configuration outside ``signoff/``, ``char/corners.toml``, for ``make corners``
     - ``make corners`` (``doc/characterisation.md``)
   * - G5
     - Core wire loads were never dropped by extraction, and MR and MC5 stood alone in their wells
     - low
     - Loads inside ``mg_core.spice`` as ``cparasitic``; MR and MC5 drawn like MC1 and MC2 with
       dummy fingers
     - LVS of ``signoff/mg_core.toml``; row ``psrr`` on the extracted core
   * - D3
     - PSRR at the crossing corner fast_mos, 125 C, 1.08 V read 44.15 dB (about 41.7 dB at RSEL 1):
       M1-M3 had 31 mV of VSD - VDsat, and MR ran 2.5% denser than a cascode finger, so D1 sat
       1.9 mV below VTOP
     - high
     - Mirror of 4/8.7 um fingers, two to a unit (74.6-80.4 mV of headroom at 1.08 V hot, from 26-31);
       MR's copy self-cascoded and MSG, gated by the start-up node, in place of the bleed M5b, so MR
       runs within 0.15% of a finger's density hot at tt, fast and the two crossings, and D1 - VTOP
       is -0.15 to +0.12 mV at the two hot crossings
     - ``make corners CORNER=fast_mos`` and ``slow_mos``: ``psrr`` both ranges, and the ``headroom``
       bench (``doc/characterisation.md``); ``psrr`` rows at tt, slow and fast
   * - K2
     - The pending row core-wire-loads called a project choice a tool fault
     - low
     - The row is gone: a drawn block gets its wire loads from extraction, and LVS rightly refuses
       ideal elements; ``meegap_open`` keeps only the route between the blocks
     - ``signoff/pending``
   * - K3
     - The tempco at slow_mos was 59.1 ppm/C, 10 ppm/C above fast with the same passives and npn
     - medium
     - Found with ``char/swaps.toml`` (``make swaps``) and the blocks swapped between the old and
       the new design: the core carried the MOS term (old mirror near triode hot, MR's copy
       drifting), 10.8 ppm/C between ss and ff at the fast corner's passives; with the new core it
       is 1.8 ppm/C under the old amplifier and 2.3 ppm/C (of the other sign) under the new one.
       What is left at the corners is the spread of VBE over the passive and npn corners (about
       30 ppm/C each alone at tt)
     - ``make swaps`` and ``make corners`` at all five (``doc/characterisation.md``); the 48 ppm/C
       goal is listed in ``signoff/pending``
   * - K4
     - Runs of the command benches were stopped by the clock (300 s, 900 s in the model bench)
     - medium
     - No wall-clock limit in ``meegap/``; ngspice stops at its first failed operating point
       (``strict_errorhandling``), so a failed pass is paid once, not three times
       (``doc/failures.md``, entries 31 and 32)
     - ``tests/test_ngspice.py``, ``tests/test_poweron.py``; the loop and psrr points of CI
   * - K5
     - CI time grew towards 30 minutes
     - medium
     - Dummy npn left out of the netlist that the rows simulate; failed power-on passes paid once;
       stage times printed
     - the stage times of ``.ci/run``
   * - K6
     - ``make test`` failed on another host: generated raw files were compared byte for byte
     - high
     - Parsed values compared within 4 units in the last place of each vector's largest value;
       headers, names, kinds and shapes exactly
     - ``tests/test_cases.py``
   * - P2
     - A wider mirror pushes PB out of the amplifier's output range and triples PB's gate load
     - high
     - Mirror sized between the two printed bounds; the amplifier's top resized (MT1/MT2 16/8 um,
       MC1/MC2 40/2 um, MPCB 2.5/4 um, MPX 2 units) and ``amp_gain_top`` moved to VDD - 0.295 V;
       phase margin rechecked with PB's 15 pF of gates
     - rows ``amp_gain_top`` and ``pm``; ``headroom`` bench rows ``mirror_headroom`` and
       ``pb_top`` in ``char/corners.toml``
   * - P5
     - New benches and blocks push CI past 30 minutes
     - medium
     - The extracted netlist leaves out the 40 dummy npn13G2 (every terminal on VSS); new rows only
       in ``char/corners.toml``, outside CI
     - the stage times of ``.ci/run``
   * - W3
     - D1 - VTOP within 0.2 mV cannot hold cold by current density: the cascodes sit at their
       VDsat (VTOP - VA about 0.1 V) while MR sits at 0.46 V, and DIBL leaves 2-3 mV
     - low
     - 0.2 mV held at the hot crossings; the cold figure and the cascodes' VTOP - VA printed; no
       replica of VA on MR's drain, as no row needs it
     - ``headroom`` bench and the node figures of ``tempco``, ``line`` and ``psrr``
   * - W4
     - VDsat can't be printed from the extracted runs, whose devices are renumbered
     - low
     - Node voltages (VSD of M1-M3, VDD - PB, D1 - VTOP, VTOP - VA) from every tempco, line and psrr
       run; VDsat from the ``headroom`` bench on the schematic at the same corner and point
     - ``make corners`` (``doc/characterisation.md``)
   * - S1
     - A mismatch sample powers up into a second live state: the mirror in triode, the cascodes
       setting the current, VREF at 0.806 V in the 0.6 V range for 200 us (slow_mos, -40 C,
       1.08 V, extracted core). With MR and MC5 at one VSG and one width, the loop of MR, MN6,
       MN7 and MC5 has a gain of one, and the amplifier regulates through the cascodes
     - high
     - MC5 1.25 times MR's width (5/2 um): in the triode state MN7 then sinks more than MR
       sources and VGC falls until M5 leaves triode; in regulation D5 sits 6-10 mV under VTOP.
       A pull on VGC keyed on PB was tried and only moves the state, since the amplifier finds
       the PB at which the pull balances the imbalance; twice MR's width cost 8 dB of PSRR hot
       (``doc/core.md``, ``doc/failures.md``)
     - rows ``cascode_state`` and ``cascode_state_settle`` at tt, slow and fast on the extracted
       core; rows ``regulates`` and ``regulates_1v0``; ``make mc`` power-ups at slow_mos
       (``doc/characterisation.md``); fault ``tests/faults/mc5_as_mr.patch``
   * - S2
     - No bench could see a part that does not start: a flat VREF in the second state read as a
       settled accuracy miss, S stayed under 50 mV there, and the start-up rows never ran with
       mismatch
     - high
     - Each accuracy sample judged on whether it regulates (settled within 1% by 50 us after the
       ramp; VREF within 10%, \|VB - VA\| under 3 mV, VDD - VTOP at least 0.1 V, S at most 50 mV
       at the end), from the same runs; a sample that does not is out of band; the degenerate
       rule also asks VDD - VTOP of at least 0.1 V
     - rows ``regulates`` and ``regulates_1v0`` (slow, 40 samples, both ranges); the case
       ``startup_triode`` and the accuracy stand-in tests in ``tests/``; ``make startup-ramps``
   * - S3
     - The amplifier idled for 5-12 us after its bias arrived, VBF being pulled down from VDD by
       0.1 uA into 5 pF
     - medium
     - MSF (three 0.15/10 um nfets in series, gate S) pulls VBF down during the kick, MFD clamping
       it a little under its operating point; PB now moves about 1.5 us after S falls
     - row ``startup`` at every corner; ``make corners`` (``doc/characterisation.md``)
   * - S4
     - Devices longer than the kit's model range (L up to 10 um, 0.45 um up for the hv nfet,
       fingers 0.15-10 um): MN6/MN7 bottoms, MSG, MSA, MB4, MND, MBS1/MBS2, MAL1/MAL2
     - medium
     - Each built as series devices of 10 um or less on one gate, drawn so in the core (two-finger
       devices sharing the middle diffusion); the benches that chose their sizes rerun at the five
       corners
     - ``tests/test_netlists.py`` against the ranges in the kit's model headers; ``make corners``
   * - S5
     - MR's copy adds a tempco term over mismatch: its strongly inverted bottoms err by about 1.3%
       of I/8 at -40 C and 0.7% at 125 C
     - low
     - A line of the mismatch budget: MN6/MN7 give 6.0 ppm/C of the tempco's 20.8 ppm/C spread,
       after Q1 (15.6) and M1/M2 (7.3), so it is kept as built
     - ``make budget`` (``doc/core.md``); ``make mc`` tempco spread, two seeds
       (``doc/characterisation.md``)
   * - V1
     - A regulation row judged only at the end of the 1.08 V runs passes the old circuit: samples
       at 1.0 V stayed above 0.70 V until 51-57 us and read as settled
     - high
     - "Regulates" also asks for settling within 1% by 50 us after the ramp; the row gates the
       1.0 V runs too, which CI makes for the stretch accuracy row; slow_mos stays outside CI
     - rows ``regulates`` and ``regulates_1v0``
   * - V2
     - A named mismatch sample is another draw once the netlist changes (ngspice hands out the
       draws in netlist order), so a replay by sample number proves nothing
     - medium
     - A deterministic case: the forced start from the cascode-held state with MR's threshold 4
       mV nearer zero, which stays in the state on the circuit with MC5 as wide as MR (tt, slow,
       fast, extracted; the five corners, schematic) and leaves it on the new one within 26 us
       on the extracted core and 32 us on the schematics
     - rows ``cascode_state`` and ``cascode_state_settle``; the runs on both circuits in
       ``doc/characterisation.md``
   * - V4
     - One suggested fix cannot be built and another costs PSRR: a release of S keyed on VDD -
       VTOP (0.27 V in regulation cold) can't be one device; feeding MR without MC5 costs about
       13 dB
     - medium
     - Neither is used; the width of MC5 gives the MR-MC5 loop its direction, and the suggestion of a
       pull on VGC keyed on VGC - PB was tried and found to balance, not end, the state
       (``doc/failures.md``)
     - rows ``cascode_state`` and ``psrr``
   * - D2
     - The tempco over mismatch: 3 to 5 of 40 samples over 60 ppm/C with the 9:72 array, as each
       npn13G2 instance draws 10% of IS whatever its size
     - high
     - Q1:Q2 = 25:200, chosen from the mismatch budget (``doc/core.md``): the npn term falls to 0.6
       of 9:72's; 36:288 would have halved it but doubled every run's time
     - ``make mc SEED=1`` and ``SEED=2`` on the extracted core (``doc/characterisation.md``);
       ``make budget``
   * - D4
     - Second-order gradients in the layout: Q1 the centre 3 x 3 of the array, MR's and MC5's
       working finger at the end of its well, RS balanced as one group
     - medium
     - One Q1 unit at the centre of each 3 x 3 block of the 15 x 15 array, so Q1 and Q2 share the
       centroid (mean squared distance 36.0 against 37.5 pitch²); MR's and MC5's finger fourth of
       eight with dummies on both sides; RS dealt as two groups about the 0.6 V tap, each on the
       string's centroid
     - the centroids printed by ``make layout`` (``doc/core.md``); DRC and LVS of
       ``signoff/mg_core.toml``
   * - K1
     - The plan's note on ``m=`` was too broad: the kit divides the MOS sigmas by √(m·W·L), so an
       ``m=`` group has the right spread
     - low
     - The mirror keeps ``m=``; the budget takes each MOS sigma from the kit's formula with its m
     - ``tests/test_budget.py``
   * - P1
     - A larger array starves the amplifier and moves VREF: Q3 was one unit on VA, VBE falls by
       VT ln(n1/9) and the lowest common mode with it
     - high
     - Q3 as three units, MB2 and MB3 trimmed against a two-unit MB1 (``doc/blocks.md``); R2/R1
       re-centred to 7.91 and R2's tail to put VREF back; the bias bench's stand-in follows the
       array
     - rows ``bias_current``, ``bias_start_node``, the ``amp`` rows at the new common mode, and
       ``tempco``, ``vref_0v6``, ``vref_0v8``, ``startup`` at tt, slow and fast; ``make corners``
       at slow_mos and fast_mos
   * - W1
     - Re-deriving the bias through MB2 alone leaves BUP low and S high cold
     - high
     - Q3 keeps its current near the old unit current (3/25 of Q1's against 1/9); MB3 copies half
       of MB1, as a full copy let Q3's leakage hold S at power-up at fast, 125 C
       (``doc/failures.md``, entry 51)
     - row ``bias_start_node`` (S at most 6.9 mV with bias flowing, every corner of the bias
       bench); rows ``startup`` and ``degenerate``
   * - W2
     - No array reaches an accuracy worst case of 3%: the mean is the slow corner's own shift
     - medium
     - The array is chosen by the tempco's spread; the accuracy goal is a sigma of at most 0.80%
       with the worst sample within 3.5%
     - ``make mc``, two seeds (``doc/characterisation.md``)
   * - V3
     - The first estimate of MR's copy term was three times too high
     - low
     - The budget takes it from simulation: MN6/MN7 give 6.0 ppm/C of the tempco's spread and
       0.19% of the accuracy's
     - ``make budget`` (``doc/core.md``)
   * - V5
     - A sigma of 0.75% is out of reach of the arrays named, since 0.69-0.72% of the spread is
       not the npn's
     - medium
     - Goal set at 0.80%; the budget names what a lower sigma would cut (the amplifier's offset and
       the M1/M2 pair, about 0.3% each) and its cost
     - ``make budget``; ``make mc``, two seeds
   * - C1
     - Committed model cards from the 9:72 core missed 2 mV by 3.3-4.6 mV, unchecked
     - high
     - Cards rewritten by ``make model``; the model bench runs each corner's committed card
     - row ``model_card`` at tt, slow and fast, both ranges
