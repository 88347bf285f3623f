Design review
=============

Before any design work, the plan of adc8 (the adc8 architecture) was read by
reviewers who found twelve faults, D1 to D12, listed in the adc8 design
review. The plan was changed for each of them. A second reading of the changed
plan found four more cases, R1 to R4, and a third reading of the revised plan
found five, T1 to T5. The readings worked by hand and simulated no part of
adc8.

This page keeps each finding together with the test or run that covers it and
its status. This release holds the foundation of the project, which is the
simulation runner, the gm/ID tables, the two x2 mirror cells mirror_n and
mirror_p with DRC, LVS and extraction in sign-off, and the layout check for
dummies and guard rings. It now also holds the sizing module and its report
(``make sizing``, which also runs the stage bench on every bit cell), the bit
cell netlists at schematic level with a stage bench test on stage_n
(tests/test_stagebench.py), and the study of the input of stages 1 and 2
(``make frontend``), and the tiles of every bit cell and trim slice with DRC,
LVS and extraction in sign-off and the stage bench on their extracted
netlists (``make sizing``). The compiled chain, adc_bias, the calibration and the
linearity, step, supply and fft benches are not built yet, so many tests named
below are still missing, and the status says which. Each open item is a row of
the pending list, named in the status. ``work:design_review`` stays on that
list in this release.


Findings D1 to D12
------------------

The names a(k), c(k), R(k), o(k), r(k) and F(k) are those of the error model
in the adc8 architecture, section Error model. Gains and R(k) are relative to
Iref, which is 25.6 uA.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The fit saw only the carries of stages 1 to 4. With copy B 7 % high
       on stage 5 and 7 % low on stage 6, no measured transition moves by
       0.005 LSB, while the stage-5 carries are 0.56 LSB off.
     - serious
     - The bench measures both sides of one carry of every stage 1 to 7 and
       the end transitions 0/1 and 254/255, and the fit uses all of them.
     - tests/test_behaviour.py, each stage ratio of a synthetic model
       perturbed by 1 % and found again by the fit
     - Not built yet. The behavioural loop, the fit and the carry runs are
       missing (``work:behavioural_loop``, ``work:carry_runs``).
   * - D2
     - The trim slice came on top of a whole Iref unit, so the middle trim
       code gave R(1) = 1.064 and code 127 was 8 LSB wide. Half of the
       mismatch samples would have needed a trim code below the range.
     - serious
     - The fixed part of a trimmed Iref copy is one unit less 32 trim steps,
       so the middle code gives exactly one unit.
     - the trim codes printed by the linearity bench at tt, each within 2
       steps of 32, 16, 8 and 4
     - Partly. The trim slices are netlisted. The fixed part of the trimmed
       Iref copy is a whole unit and the slice sinks half its range, so the
       middle code gives one unit. tests/test_trimslice.py measures every
       code of the four slices alone at tt and ss_hot: all are monotonic,
       the middle code lies within half a step of one unit and each spans
       at least 12.8 %. The calibration and the linearity bench are missing
       (``work:calibration``).
   * - D3
     - The even stages need an NMOS Iref sink, whose local diode must be fed
       by a pushed current, but the NMOS master array can only pull. R(2)
       would be near zero and 1 uA would read 95 instead of 10.
     - serious
     - adc_bias turns the even-stage feeds around once through a PMOS master
       array.
     - the stage bench measuring R(k) of every stage of adc8 on the
       schematic, and LVS of adc_bias in sign-off
     - Partly. ``make sizing`` runs the stage bench on each bit cell on the
       schematic at tt and ss_hot and prints R(k), and the stage bench test
       holds R(k) of stage_n. adc_bias is netlisted with its PMOS master,
       and tests/test_chain.py holds every feed, the even stages' pushed
       ones included, within 0.2 % of its current at all five corners
       (they came within 0.02 %). adc_bias has no layout and no LVS yet,
       and R(k) is not measured in the compiled chain yet (``work:bias``,
       ``work:prediction_check``).
   * - D4
     - At full scale the PMOS-input stages draw 3 r + Iref, 103 to 122 uA,
       against a 70 uA share. Above full scale the all-ones residue doubles
       in every stage, so at 30 uA stage 8 would need 0.6 mA and the chain
       2.9 mA.
     - serious
     - An over-range comparator on stage 1 forces code 255 and dumps the
       residue. The supply budget counts NMOS stages, PMOS stages and the
       comparators' class-A current apart, and the supply and transfer
       ramps go to 30 uA. R1 below changes the over-range part.
     - signoff spec row supply over an input ramp of 0 to 30 uA, and the
       transfer test that the code stays 255 from full scale to 30 uA
     - Partly. The bit cells carry the residue limit of R1 in place of the
       over-range comparator. The supply bench and the transfer bench are
       missing (``adc:spec:supply``, ``work:transfer_bench``).
   * - D5
     - A bit that never moved counted as settled. After a step from full
       scale to 0, B[0] can keep a stale 1 for the whole hold while the
       other bits time the step.
     - moderate
     - Each level's expected code comes from a DC operating point of the
       same netlist, and a step fails when the code at the end of its hold
       differs.
     - tests/test_step.py, a step case in tests/cases with B[0] held stale,
       which must fail
     - Not built yet. The step bench is missing (``adc:spec:settling``).
   * - D6
     - The step levels sat at ideal code centres. After trim the 127/128
       transition can land within 2 nA of a level, and stage 1 then takes
       750 ns to decide.
     - serious
     - The step bench applies the corner's trim codes and puts each level at
       the centre of the code it measured.
     - the step bench's figure for each level's distance to its nearest
       transition, held above 0.4 LSB
     - Not built yet. The step bench and the calibration are missing
       (``adc:spec:settling``, ``work:calibration``).
   * - D7
     - With the MSB x2 device at half width the carries the bench looked for
       do not exist, and the linearity run crashed. A crash does not count
       as a catch, so the fault entry would fail although the design is
       sound.
     - serious
     - Transitions are found by bisection on "code at least c" over 0 to
       30 uA, a missing code has zero width, and a bench exits non-zero only
       when a simulation fails.
     - the msb_half_width fault entry, and tests/test_behaviour.py cases for
       a missing code, a missing endpoint and a trim at the end of its range
     - Not built yet. The linearity bench and the planted fault are missing
       (``adc:spec:dnl``, ``work:fault_msb_half_width``).
   * - D8
     - A one-shot trim with a reversed sign only doubles a small systematic
       error. On nominal netlists that error can stay under half a step, so
       the planted fault would pass.
     - serious
     - The calibration is a successive-approximation search steered by the
       sign of the measured width error, so a reversed sign drives it to the
       end of its range.
     - the trim_sign fault entry at every corner, and
       tests/test_calibrate.py, a reversed sign ending at a rail
     - Not built yet. The calibration and the planted fault are missing
       (``work:calibration``, ``work:fault_trim_sign``).
   * - D9
     - The trim is found at 3.3 V and held at 3.0 or 3.6 V. Copy B drains
       into the next diode, whose voltage follows VDD, so with an Early
       voltage of 65 to 164 V the stage-1 carry drifts by 0.37 to 0.72 LSB.
     - serious
     - Copy A, copy B and the Iref copy are cascoded, and drift has its own
       budget line. The corners sf_cold (sf, 3.0 V, -40 C) and fs_hot (fs,
       3.6 V, 125 C) add supply and temperature drift.
     - signoff spec row dnl at sf_cold and fs_hot, and the sizing report's
       Early voltage and cascode headroom at 3.0 V
     - Partly. The sizing report (``make sizing``) prints the Early voltage
       and the headroom at 3.0 V and ss. The linearity bench is missing, so
       the dnl row is still pending (``adc:spec:dnl``).
   * - D10
     - A diode node decays hyperbolically. After a step to 0, r(1) must fall
       to 50 nA, which takes 618 ns per pF at ss_hot, so devices sized for
       matching (0.45 to 1 pF) settle in 280 to 620 ns.
     - serious
     - Each stage's latency is budgeted as nUT C / I at the smallest current
       it must reach. Stages 1 and 2 are sized small and leave their
       mismatch to the trim, with extracted input nodes under 80 fF and
       120 fF.
     - signoff spec row settling at ss_hot (steps to 0 and 127 to 128), and
       the extracted input node capacitance in the stage bench
     - Partly. T1 and T2 replaced the small stages 1 and 2 of this fix. Their
       input is now the follower input, chosen by ``make frontend`` (see T1).
       The stage tiles are extracted in sign-off, and the sizing page gives
       their extracted input nodes against the budget (section Extracted
       tiles): the mirror gate of stage 1 reads 1712 fF and that of stage 2
       1060 fF against 1000 fF, and IN of stage 3 1207 fF and of stage_n
       450 fF against 400 fF (``work:sizing``). The step bench is not built
       yet (``adc:spec:settling``).
   * - D11
     - The benches at five corners, the 40 samples and the fault runs come
       to 120 to 170 CPU-minutes. On a 2-core machine CI takes 120 to 145
       minutes and nothing lands.
     - serious
     - CI is budgeted at 100 CPU-minutes. Each linearity sample runs in one
       ngspice session, holds are 300 ns, tests never re-simulate what
       sign-off runs, and each bench's CPU time is measured once it exists.
     - the CPU time of each bench on the extracted adc8, recorded on the
       design page, and the CI time of each landing
     - Partly. The budget is set (the adc8 architecture, section Budgets).
       Bench CPU times come with the benches.
   * - D12
     - A comparator offset moves the bit but not the residue, so the code
       above a carry loses o(k) of width whatever the trim. With 300 kOhm at
       the node, 15 mV of trip offset is 50 nA at stage 1.
     - moderate
     - The error model carries o(k), the comparator of stage k is sized for
       2^(k-1) x 25 nA, and the calibration measures both codes of a carry.
     - the stage bench's offset measurement held against the sizing
       prediction
     - Partly. ``make sizing`` measures the comparator offset of each bit
       cell on the schematic at tt and ss_hot, and the stage bench test holds
       stage_n's against the sizing prediction, where it is a listed miss.
       The offset is within its budget on every cell, stage 1 reading
       23 nA at tt and 16 nA at ss_hot against 25 nA. The bit still
       toggles over up to 40 nA on stage_n and 11 nA on stage 3. The
       compiled chain and the calibration are missing
       (``work:prediction_check``, ``work:calibration``).


Second reading, R1 to R4
------------------------

The second reading worked four cases through the changed plan by hand. The
fixes below are those of the plan as it stands now. The third reading changed
two of them, R2 and R3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A die with a(1) and c(1) both 2 % low has code 255 starting at
       r(1) = 26.02 uA, but an over-range comparator fixed at 25.6 uA forces
       255 inside code 250. Codes 251 to 254 never appear, and a fit through
       the 254/255 transition hides them.
     - serious
     - The over-range comparator is gone. Every stage limits its residue to
       about 1.15 Iref, which still gives all ones above full scale with a
       bounded supply, and the transitions 250/251 to 254/255 are measured
       at transistor level in every sample.
     - the residue limit in tests/test_stagebench.py, and the linearity
       bench's top transitions in every mismatch sample
     - Partly. The bit cells carry the residue limit. The stage bench test
       holds it on stage_n at all five corners, and ``make sizing`` measures
       it on every cell at tt and ss_hot. The linearity bench and the compiled chain
       are not built yet (``work:review_overrange``,
       ``adc:spec:no_missing_codes``).
   * - R2
     - A trim found at 27 C is a fixed fraction of Iref, while threshold
       mismatch moves with gm/ID, which falls by 15 to 21 % from 27 to
       125 C. A one-sigma die of 2 % keeps 0.54 LSB at the stage-1 carry
       against a 0.1 LSB share, and no row ran mismatch away from 27 C.
     - serious
     - Stages 1 and 2 are sized for matching so that the threshold part
       stays small, the drift share is 0.15 LSB at 2 sigma, and the
       no_missing_codes row runs 40 trimmed samples at every corner. The
       offset-voltage trim first chosen for this case was dropped in the
       third reading (T2).
     - a cell-level drift run, the sizing report's carry error at -40 and
       125 C, and the no_missing_codes row at every corner
     - Partly. ``make sizing`` prints the carry error a 27 C trim leaves on a
       die at 2 sigma. The cell-level drift run of stage 1 is not built,
       because stage 1 does not meet its own nominal figures yet. No trimmed sample of the compiled chain
       runs at the corners yet (``work:review_trim_drift``,
       ``adc:spec:no_missing_codes``).
   * - R3
     - With the stage-1 input diode 2 % weak the carry condition still
       holds, so the calibration changes nothing, but the full scale becomes
       25.1 uA and 21 uA reads 214 instead of 210. Every row passes, since
       DNL and INL are in units of the mean code width.
     - serious
     - The calibration starts by scaling IREF until the first and last
       transitions lie 25.4 uA apart (see T4), and the singleton_codes row
       checks the singleton codes in every sample.
     - the linearity bench's IREF, span and singleton codes in every sample,
       and the singleton_codes row
     - Not built yet. The calibration and the linearity bench are missing
       (``work:review_full_scale``, ``work:calibration``,
       ``adc:spec:singleton_codes``).
   * - R4
     - On the step to 0 the IIN node also holds the drains of the rule
       engine and the wire. With 100 fF more, a converter at its 160 ns
       target settles in about 222 ns, past the 200 ns limit.
     - serious
     - The ports table gives 100 fF of source capacitance at IIN, the step
       bench places it, and the stage-1 line of the settling budget counts
       it.
     - ``make frontend`` for stage 1, and the step bench at ss_hot
     - Partly. ``make frontend`` places the 100 fF at IIN, and the active
       input meets the stage-1 line with it (see T1). The step bench is not
       built yet (``work:review_iin_load``, ``adc:spec:settling``).


Third reading, T1 to T5
-----------------------

The third reading took the plan as revised for R1 to R4, which then trimmed
stages 1 and 2 by an offset voltage over source resistors, together with the
notes of what had been built. Two reviewers worked cases at the limits and
against the budgets by hand. The first reviewer's report was cut off after its
second finding, so anything else it found is not known. The settling fix of T1
was then probed with ngspice on a bare NMOS mirror array at ss_hot with 100 fF
at its input, timing the copy until it was within half an LSB of its final
current.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - On the step from full scale to 0 at ss_hot, stage k settles at
       2^(k-1) x 50 nA. Stages 1 and 2 take 99 and 31 ns, and stages 3 to 8
       with the built 250 fF arrays add 76 ns, so the sum is 207 ns before
       any comparator. The probe found the half-LSB criterion harder still.
       The built 4/4 um array took 306 ns alone and 143 ns with an 800 nA
       pedestal, and a matching-sized 9.3/9.3 um array took 335 ns even with
       3.2 uA.
     - serious
     - Every stage carries a standing pedestal, removed again at the
       comparison node and at the residue. Stages 1 and 2, which must also
       match, get either a large pedestal or an active input that drives the
       mirror gates from its own bias, chosen by cell simulation at ss_hot.
       The settling budget has a line per stage, the time to half an LSB of
       that stage.
     - ``make frontend`` (tests/test_frontend.py), the settling per stage in
       the stage bench, and the step bench at ss_hot
     - Partly. ``make frontend`` simulates three input candidates of stages
       1 and 2 at ss_hot with 100 fF at IIN. The follower input, a flipped
       voltage follower, settles in 73.5 ns after a full-scale step to 50 nA,
       inside the 90 ns stage-1 line, keeps at least 61.4 degrees of phase
       margin at every corner from 50 nA to 30 uA, and leaves a copy B
       pedestal offset of 0.26 LSB sigma in 20 seeds. It is chosen. The
       active input settles in 67.6 ns but leaves 5.1 LSB sigma, and the
       large pedestal takes 229.3 ns. Open misses: stage 2 settles in
       69.2 ns against 35 ns, the offset sigma is over the 0.2 LSB line, and
       the follower's pedestal copy is 0.03 V short of saturation at full
       scale at 3.0 V and ss. ``make sizing`` measures each bit cell's
       settling (stage 1 65.6 ns at tt and 83.6 ns at ss_hot), and the stage
       bench test holds stage_n's against the sizing prediction, where it is
       a listed miss. The step bench is not built yet (``adc:spec:settling``).
   * - T2
     - One trim per stage makes the carry continuous but not the two halves
       equal. With stage 2's copy A 4 % high, the trim leaves codes 0 to 127
       at 100 nA and codes 128 to 255 at 96.2 nA, so INL is 2.5 LSB. The
       offset-voltage trim of the revised plan corrects a gain error at one
       current only, so it also widens codes 1 to 3 by 0.4 LSB at -40 C.
     - serious
     - The offset-voltage trim is dropped. Stages 1 and 2 keep the current
       trim of R(k), and their copies A and B are sized for matching, with
       copy B within 0.3 % sigma of copy A on stage 1. INL has its own
       budget line.
     - the sizing report's INL line, the stage bench's a(k) and c(k), and
       the inl row
     - Partly. ``make sizing`` prints the INL that c(k)/a(k) leaves and
       measures a(k) and c(k) of each bit cell, and the stage bench test holds
       stage_n's against the sizing prediction. The calibration and the linearity bench are missing
       (``adc:spec:inl``).
   * - T3
     - One mismatch sample makes about 18 search steps and 23 later
       searches, each bisection needing about 14 points for 2 nA. On a
       netlist of about 400 devices that is 800 to 1,100 operating points
       at 50 to 150 ms each, so 200 samples take 130 to 550 CPU-minutes
       against 40, and CI on 2 cores runs for hours.
     - serious
     - Transitions come from short warm-started DC sweeps around where the
       error model puts them, interpolating the continuous comparison
       currents, with bisection only as the fallback. One sample is timed on
       a netlist of adc8's size as soon as the chain exists.
     - the timing of one sample on the compiled chain, and the CI time of
       each landing
     - Not measured yet. The timing belongs to the compiler work, since it
       needs the compiled chain (``work:compiler``).
   * - T4
     - Scaling IREF after the trims moves every current of the chain after
       the trim was found. On a die with copy A 4 % low, IREF drops to
       24.6 uA and the trimmed carry moves by 0.2 LSB. The 2 % full-scale
       error the plan allowed for is only one sigma.
     - moderate
     - The calibration scales IREF first, at the middle trim codes, then
       searches the trims at that IREF and checks the span again. The IREF
       range comes from the mismatch samples.
     - the linearity bench's IREF and span in every sample
     - Not built yet. The calibration and the linearity bench are missing
       (``work:calibration``, ``work:review_full_scale``).
   * - T5
     - The full scale follows a(1), whose threshold part moves with gm/ID,
       while IREF is found at 27 C. A die with a 4 % error at 27 C loses
       0.8 % of full scale at 125 C, so 21 uA reads 212. Every die beyond
       2.1 sigma fails the singleton check at the hot corners, and no row
       counted it.
     - serious
     - The threshold part of a(1) is held under 0.7 % sigma, and a locked
       singleton_codes row (38 of 40 samples at every corner) holds the full
       scale and LSB of the specification.
     - the sizing report's threshold part of a(1), and the singleton_codes
       row
     - Partly. ``make sizing`` splits the predicted ratio errors of each
       stage, a(1) included, into threshold and current-factor parts. The
       calibration and the linearity bench are missing
       (``adc:spec:singleton_codes``).


Fourth reading, C1 to C3 and C6
-------------------------------

A chain probe of the first stage cells in series found the worst steps at 383 to 399 ns and stage
1's decision at 100 nA alone at 280 ns, and the plan was revised to budget the chain as a whole. One
reviewer read the revision with the measured figures and worked cases by hand. The adc8 design
review (section Round 4: the chain) names the findings C1 to C6. The release before this one took
C1 and C6, which bear on the comparator, and this one takes C2 and C3, the tails and the supply.
C4 and C5 concern the trim slices and the area, and are open items of ``work:review_chain``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - Turning copy B down instead of dumping it drives a device on the
       shared gate into triode. Its channel charge, about 106 fC for the
       stage-1 units, puts 79 mV on the 1.34 pF gate node or 14 uA on copy
       A, and the kick opposes every bit change, so the bit chatters at a
       carry of 100 nA.
     - serious
     - Copy B stays in saturation on every stage, and the supply is cut by
       scaling instead. The chain bench counts how often each bit crosses
       VDD/2 in each step.
     - the chain bench's crossing count per bit and step at every corner
       (``make chain``), and the decision bench's crossings on every cell
       (``make sizing``, tests/test_decision.py)
     - Met at the carries. Copy B is steered into a dump and never turned
       down, and stage 2's input clamp now holds its input near 1 V while
       copy B lands on it, so copy B stays in saturation (design notes,
       section The comparator, subsection On the chain). In ``make chain``
       every step ends on its code at all five corners, and on every carry
       step the deciding bit crosses VDD/2 once. Stage 1's bit still crosses
       up to three times in four or five steps from zero per corner, and the
       later bits cross several times in 82 to 84 of the 86 steps while the
       residues ahead of them settle. Open in ``work:review_chain``.
   * - C2
     - The tail line treated each later stage as one C / gm lag. After the
       127/128 step r(2) falls from 25.5 to 0.1 uA and must come within
       100 nA, which takes 3.2 to 5 times C / gm. 250 fF at 800 nA needs
       43 ns, and 11 ns a stage needs 5.5 to 14 uA of pedestal, about
       0.15 mA more supply.
     - serious
     - Every stage that steps from full scale to zero at a carry has its
       own tail line, its pedestal is counted in the supply, and the lines
       may move among the stages while the chain's total holds (130 ns on
       the schematic).
     - the chain bench's tail of every stage at ss_hot, held against the
       sizing's tail predictions within 25 % (``make chain``), the sizing
       page's tails and supply shares (``make sizing``), and the tail study
       (``make tail-study``)
     - Covered and not met. Each stage 2 to 8 has its line (sizing page,
       section Supply and tails), and its pedestal counts in the supply. On
       the step from full scale to zero at ss_hot the tails add up to 250 ns
       against 90 ns, and every tail prediction misses the chain by more
       than 25 %, as a gap between two bits measures the residues ahead of
       it. Three attempts of the tail study and the analysis in the design
       notes (section Supply and tails) show the line out of reach without
       faster inputs on stages 1 to 3. Open in ``work:review_chain``.
   * - C3
     - Counted at 30 uA with every residue at its limit and the even feeds,
       the first sizing needs 1.22 mA, and neither supply option reached
       0.85 mA. Turning copy B down saves at most 0.31 mA (and fails by
       C1), and halving stages 3 to 8 saves at most 0.35 mA.
     - serious
     - Stage 2 is an x1 cell, so stages 3 to 8 run at half current, and
       stage 2's comparator gets its own 100 nA decision line. The supply
       target is 0.95 mA at 30 uA with adc_bias, every feed and the tails'
       pedestals.
     - the chain bench's supply ramp at tt with adc_bias (``make chain``),
       and the sizing page's share of every stage
     - Met. Stage 2 is an x1 cell and stages 3 to 8 run at half current.
       ``make chain`` draws 879 uA at 30 uA and 899 uA at most at tt with
       adc_bias, every feed and the pedestals, against 0.95 mA, where the
       last cells drew 1216 and 1229 uA. The sizing predicts 929 uA, within
       25 %, and prints each stage's share. Stage 2's own 40 ns line is
       missed: it decides its carries in 46 to 54 ns at ss_hot.
   * - C6
     - Untrimmed, three ratio errors of 0.12 % move the 127/128 transition
       by 0.46 LSB, so levels at the code centres put 54 and 146 nA at the
       comparison node, and a comparator of 40 ns at 100 nA takes 74 ns on
       one step and 27 on the other.
     - moderate
     - The chain bench places the two levels of each carry 50 nA either side
       of the transition it measured. The step bench keeps its levels at the
       trimmed code centres, and the comparator has a second line of 70 ns
       at 50 nA for a code half an LSB wide.
     - the chain bench's carry levels and their printed distance to the
       transition, and the decision bench at 50 nA
     - Built, and the 50 nA line is met on the decision bench only. The
       chain bench places each carry's levels 50 nA either side of the
       transition it measured and prints their distance to the nearest
       transition (``make chain``). Stage 1 decides 50 nA in 46 and 52 ns
       at ss_hot on the decision bench (``make sizing``). On the chain
       stage 1 now decides the 127/128 carry in 36 and 39 ns at ss_hot
       (``make chain``), and the 50 nA line is measured on the decision
       bench only. Open in ``work:review_chain``.


Found on the extracted chain
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 20 12

   * - \#
     - Failing case
     - Fix
     - Covered by
     - Status
   * - X1
     - On the extracted tiles adc8 never settled after a step onto the
       127/128 carry, and B[0] toggled near zero input.
     - The comparator's nets keep apart from other nets in the tiles, and
       stage_p holds its bit with hysteresis.
     - tests/test_chain.py, ``make extracted-held``
     - Met in all 15 held cases.
   * - X2
     - adc8 never settled after a 1 ns step onto 12.87 uA, nor at 1.540 uA.
     - A capacitor on stage 1's dump gate, and the comparison node apart.
     - tests/test_chain.py
     - Both hold at every corner.
   * - X3
     - The ramp across stage 4's 15/16 transition chattered, and stage 1
       toggled on its bench.
     - Residue nets apart in the tiles, spines clear of other sets' stubs.
     - tests/test_chain.py, ``make extracted-held``
     - Ramp met at every corner since X6.
   * - X4
     - adc8 never settled after a step down from 12.86 to 12.74 uA.
     - As X3.
     - tests/test_chain.py, ``make extracted-held``
     - Holds at every corner.
   * - X5
     - With X3's routing stage 2 toggled, and a step down from 19.26 to
       19.14 uA never settled.
     - Stage 2's tile routed as before X3.
     - tests/test_chain.py, ``make extracted-held``
     - Holds at every corner.
   * - X6
     - Held inside stage 4's 15/16 band at ff_cold and sf_cold, the code
       never steadied.
     - Stage 4 sinks 0.5 % of its Iref from TA while its bit is 0, from
       an array of its own.
     - ``make extracted-held``
     - Steady at every corner.


Not reached by the reviewers
----------------------------

The first review names four things it did not reach. We keep them as open
items for the designers, namely the start-up of the bias from all nodes at
zero, the comparator's dead band right after a carry, the fft bench, and the
layout factor of the area budget, where only the gate area is known to fit.
The tiles of this release answer the last one: every tile misses its share,
and the tiles of one adc8 add up to 81600 um2 against the 30000 um2 of the
specification (design notes, section Area, and ``adc:spec:area``).
The start-up of adc_bias and the chain is now a test: from all nodes at zero,
with VDD ramped in 1 us at ss_hot and ff_cold, adc8 reaches code 0 and code
105 for 0 and 10.5 uA and holds it from 1.17 to 1.74 us on (tests/test_chain.py,
design notes, section The chain).

The third reading did not show the residue limit above full scale, the
headroom of the cascoded branches, start-up or the area failing. The headroom
depends on the comparator and steering circuits. It also found that the supply
budget has no line for the bias currents of the residue limits, trims and
cascodes, which the sizing report must add.
