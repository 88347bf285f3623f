Design notes
============

These notes cover what this release of adc8 holds: the two x2 mirror arrays of the bit cell,
the gm/ID tables they were sized from, the bit cells and trim slices with their layouts, the
comparator study, the x1 stage 2 with the study of supply and tails, adc_bias and the chains of 4
to 8 stages on the schematic with the chain bench, and the studies run so far. The converter itself is described in the adc8 architecture, and the
findings of the design review with their status are in the design review page of this folder.


The x2 mirror arrays
--------------------

Every bit cell doubles its residue in a cascoded x2 mirror (the adc8 architecture, section Bit
cell). mirror_n serves the NMOS-input stages and mirror_p the PMOS-input stages. Each holds the
diode of one unit, copy A of two units, which feeds the comparison node, and copy B of two units,
which becomes the residue when the bit is 0. Every unit has its own cascode device on top.

The cascode is of the low-voltage kind. The diode connection takes the gates of the mirror
devices from the drain of the diode's cascode, so the input voltage stays at one VGS and the
mirror devices sit at CAS minus the cascode's VGS. The cascodes of the diode and copy A share
CAS. Copy B has its own cascode gate CASB, so that the stage can switch copy B off when the
residue leaves through the steering pair.

.. list-table::
   :header-rows: 1

   * - Port
     - mirror_n
     - mirror_p
     - Function
   * - IN
     - sinks r(k)
     - sources r(k)
     - diode input, gates of all mirror devices
   * - OUTA
     - sinks 2 r(k)
     - sources 2 r(k)
     - copy A, to the comparison node
   * - OUTB
     - sinks 2 r(k)
     - sources 2 r(k)
     - copy B, to the next stage's diode
   * - CAS
     - bias
     - bias
     - cascode gate of the diode and copy A
   * - CASB
     - bias
     - bias
     - cascode gate of copy B
   * - VSS, VDD
     - VSS
     - VDD
     - source rail and guard ring

Sizes
~~~~~

The sizes come from the budget for the untrimmed stages (the adc8 architecture, section
Budgets): 0.35 LSB of carry error at 3 sigma on stage 5, where one percent of ratio error is
0.08 LSB. That allows 4.4 % at 3 sigma, or 1.46 % sigma, for all ratios of the carry together.
We give the x2 mirror 1.0 % sigma for the ratio of copy A to the diode, which leaves 1.06 % for
the Iref copy and the stages behind. With one unit against two, the ratio has
sigma(unit) x sqrt(1.5), so a unit may have 0.82 % sigma.

The Pelgrom terms of the kit (A_VT 7 mV um and A_beta 0.5 % um for sg13_hv_nmos, 4.5 mV um and
0.4 % um for sg13_hv_pmos) give a unit's sigma as sqrt((gm/ID x A_VT)^2 + A_beta^2) / sqrt(W L).
Strong inversion keeps the threshold term small, so we bias the units near gm/ID = 4 at the
carry, where r(k) is 12.8 uA. A gate area of 16 um2 then gives 0.70 % (NMOS) and 0.47 % (PMOS)
per unit.

.. list-table::
   :header-rows: 1

   * - Device
     - mirror_n W/L (um)
     - mirror_p W/L (um)
     - Reason
   * - mirror unit
     - 4 / 4
     - 8 / 2
     - 16 um2 of gate for matching, and gm/ID of 4.0 (NMOS) and 4.1 (PMOS) at 12.8 uA
   * - cascode
     - 4 / 1
     - 8 / 1
     - same width as its unit, short for a low VGS and so more headroom at 3.0 V

The PMOS unit is wider and shorter because sg13_hv_pmos carries only about a quarter of the
current per square of sg13_hv_nmos at the same gm/ID (3.4 against 13 uA at gm/ID = 4, from the tt
tables). A 4/4 PMOS unit would need a VSG of 2.1 V at 25.6 uA (2.3 V at ss_hot) and leave no
headroom for its cascode at 3.0 V, while the 8/2 unit needs 1.32 V, as much as the NMOS 4/4.

These sizes are a starting point. The sizing module of the next step sizes every stage on its
own, and stages 1 and 2 come out much smaller, since their input nodes must stay under 80 fF and
120 fF (the adc8 architecture, section Budgets) while these arrays present about 250 fF.

Layout
~~~~~~

The tiler draws each array from the kit's nmosHV and pmosHV PCells with one finger per device,
placed with klayout.db. The lower row holds the mirror units and the upper row their cascodes,
flipped so that each cascode's source lies over its unit's drain. Both rows follow the
common-centroid column order dummy, A, B, D, B, A, dummy, so copy A and copy B share the centroid
of the diode and each row ends in a dummy tied to the rail.

The signal tracks run on Metal2 across the array, IN and the rail below the rows, and CAS, CASB,
IN, OUTA, OUTB and the rail above them. A guard ring of substrate taps closes around mirror_n.
mirror_p sits in an N-well whose ring of N-taps closes around it. One ThickGateOx shape covers
the devices of each array. The ports are labelled on Metal2 in the top cell, and the rail on the
Metal1 of the ring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - mirror_n
     - 47.9
     - 20.5
     - 980
   * - mirror_p
     - 35.0
     - 29.5
     - 1031

The areas are the figures of ``signoff run signoff/adc.toml``. Each array is about two thirds of
the 1500 um2 that the area budget gives a whole stage, because the ring, the dummies and six
tracks take more area than the 80 um2 of gate. The stage tiles (section Stage tiles and trim
slices) draw their mirrors in a different way.

The layout check (``make check-layout``) reads the GDS and fails when a row lacks a dummy at
either end or the guard ring is not closed.

Characterisation
~~~~~~~~~~~~~~~~

``make mirrors`` runs both arrays on their schematic and on the netlist that ``signoff extract``
writes, at the five sign-off corners, and writes the mirror characterisation page of this folder.
The bench holds CAS and the outputs at fixed voltages (mirror_n: CAS at 1.7 V, outputs at
VDD - 1.4 V; mirror_p: CAS at VDD - 1.8 V, outputs at 1.2 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - mirror_n
     - mirror_p
   * - ratio error at the carry (12.8 uA), worst corner
     - +0.05 %
     - +0.01 %
   * - ratio error over 1.6 to 25.6 uA, worst corner
     - +0.65 % (fs_hot, 1.6 uA)
     - +0.09 % (fs_hot)
   * - input capacitance, extracted, tt, 12.8 uA
     - 259.5 fF
     - 244.6 fF
   * - input capacitance, schematic, tt
     - 244.4 fF
     - 245.9 fF
   * - input voltage at 25.6 uA, worst corner
     - 1.47 V (ss_hot)
     - 1.43 V (ss_hot)
   * - sigma of copy A to diode, 40 seeds at tt
     - 0.79 %
     - 0.59 %
   * - the same from Pelgrom and the tables
     - 0.86 %
     - 0.58 %

The input capacitance matches a calculation from the oxide thickness of the model cards:
five units in saturation at 2/3 Cox W L give 248 fF for mirror_n and 265 fF for mirror_p.
tests/test_mirrors.py holds the extracted figure within 25 % of it.

The 0.65 % of mirror_n comes at 1.6 uA, where the diode's cascode drops into triode. IN is then
only 0.66 V, below CAS minus the cascode's VGS, so the diode's unit sits at a VDS of 0.65 V
while the units of the copies sit at 0.90 V (an operating point of the same bench). Copy A and copy B move together, so the carry ratio c/a does not see it, but a(k) varies
a little with the residue. The sizing module sets CAS per stage and will have to bound this.

Copy B against copy A was not run under mismatch. Its predicted sigma is that of one unit, 0.70 %
for mirror_n and 0.47 % for mirror_p.


gm/ID tables
------------

``make tables`` sweeps sg13_hv_nmos and sg13_hv_pmos at tt, ss, ff, sf and fs and at -40, 27 and
125 C, 30 tables in all, and stores them as build/tables/DEVICE_CORNER_TEMP.npz. Each table spans
L from 0.45 to 10 um in 12 steps, VGS from 0 to 3.3 V in 25 mV steps, 13 values of VDS from 0 to
3.3 V and VSB from 0 to 1 V in 0.25 V steps, at W = 5 um. It stores ID, gm, gds, gmb, VT and the
capacitances cgg, cgs, cgd and cdd, and the lookup derives gm/ID, ID/W, gm/gds, the Early voltage,
V* and fT from them. ``Table.look`` interpolates cubically, on the logarithm for the currents and
conductances, and ``Table.look_at`` finds the VGS at a given gm/ID or ID/W.

We wrote the sweep ourselves rather than use pygmid. pygmid builds one table from one model
section at one temperature per configuration, and the IHP configuration it carries is for the
low-voltage devices at the typical corner. We would have needed thirty configurations of our own,
and in the version we read a failed simulator run is logged and passed over rather than raised.
Our sweep runs through adcgen.spice like every other simulation of the project, one ngspice
process with one thread in its own run folder per table, takes the cornerMOShv section of each
corner, and sets the temperature with ``option temp``.

The tables are held against the simulator and against physics in tests/test_gmid.py:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - ID and gm from the table against an ngspice operating point at L = 2.2 um, VGS = 0.83 V, VDS = 1.1 V, off every grid point
     - within 0.002 % for both devices (limit 1 %)
   * - cgg of the NMOS in saturation against 2/3 Cox W L from the oxide thickness
     - 66.8 fF against 62.0 fF (limit 25 %)
   * - gm/ID in weak inversion against 1 / (n UT) from the doping of the model card
     - within 15 %
   * - weak-inversion gm/ID from 27 to 125 C against the ratio of absolute temperatures
     - within 10 %


Threshold mismatch over temperature
-----------------------------------

The second reading of the design review argued that a trim found at 27 C does not hold at other
temperatures on a die with mismatch, because a ratio error from threshold mismatch scales with
gm/ID while the trim is a fixed fraction of Iref. ``make drift`` checks this on the tables and
writes the threshold mismatch page of this folder. At a fixed current density gm/ID falls by 15
to 21 % from 27 to 125 C and rises by 11 to 20 % at -40 C, over L from 0.5 to 4 um and gm/ID from
4 to 15. A die with 2 % sigma of ratio error on stage 1 keeps up to 0.54 LSB at the carry, five
times the drift budget of 0.1 LSB. The case therefore holds. It stays on the pending list until
the trim slices and the mismatch samples at -40 and 125 C exist.

In strong inversion gm/ID goes as T^-0.75 through the mobility, 0.81 from 27 to 125 C, and the
table gives 0.81 for the NMOS at L = 4 um and gm/ID = 4 (tests/test_drift.py).


Stage alternation and the bit cell
----------------------------------

The bit cells keep the alternation of the adc8 architecture. An NMOS-input stage sinks its residue
from the next stage's PMOS diode, through the follower of its comparator when the bit is 1 and
through copy B when it is 0, so no mirror sits in the signal path between stages. The sizing study
found one more reason to keep it: the residue limit sits in that same path as a device of the next
stage's polarity whose source is the next diode, so a one-finger replica of it hanging from OUT on
a pedestal copy sets the limit without knowing the next stage's size.

The comparator is a current comparator of the Traff kind with a shifted steering pair (section The
comparator). Its first inverter holds the comparison node through the follower, which passes the
difference to the next stage, and the dump, which takes it to the rail. The PMOS of the pair takes
its gate from an NMOS source follower of the inverter's output, and the bit comes from a copy of
the first inverter with a weaker NMOS, which trips inside the pair's dead band.

Copy B is never switched off. A pair of transmission gates steers it to OUT while the bit is 0 and
into a dump diode otherwise. The dump diode takes Iref at about the voltage that the next stage's
input has at Iref, so the drain of copy B hardly moves when the bit changes. Copy B passes by the
limiter, as it never carries more than Iref while the bit is 0. The dump passes at most 1.5 Iref
through a short device in series, which keeps the supply down at large inputs, far from the
threshold, where copy B then leaves saturation. That device has a gate diode of its own on the
replica current. In the first cell its gate was IREF, and the channel charge it gains when copy B
enters the dump moved IREF and with it every Iref copy of the stage (section The comparator).

Stage 1 also holds that gate node, DG, with a MOS capacitor of about 0.5 pF (two PMOS fingers of 8
by 7 um). The gate diode carries only 800 nA, so DG is a soft node, and stage 1's OUT, which takes
every step of adc8's input on its way into stage 2, makes the largest swings of any stage. On the
tile before this capacitor 25 fF of wiring from OUT to DG kicked the dump hard enough to turn the
bit back with the input 120 nA above the threshold, and adc8 never settled after a fast step onto
12.87 uA at tt. A coupling probe, which moved that one coupling to the rails, and a probe with the
capacitor added to the same tile both cured it.

stage_p, the untrimmed PMOS-input cell, holds its decision with a little hysteresis. An Iref copy
of 1.5 % of the stage's Iref (192 nA) draws on the comparison node while the bit is 0 and on VDD
while it is 1, steered by two switches on BN and B. Without it the extracted tile toggled over 8
to 51 nA of input about its threshold on the stage bench at the five corners, and adc8's last bit
toggled without end with 12 nA held at fs_hot. Each edge of the bit reaches the stage's mirror
nodes IREF, nr0 and nr1 through the wiring, and these recover more slowly than the comparator
decides. With the hysteresis the same bench found no toggling at any corner on the tile of the
last release (``python3 -m adcgen.stagebench --netlists build/extracted --cell stage_p`` with the
five corners). On this release's tile it toggles over 3 to 16 nA at four corners (below). The copy
draws on A only while the bit is 0, when the dump side of the comparator supplies A's difference
from the rail, so it never reaches OUT. The comparator offset, read from the mean of the rising
and falling thresholds, grows on the extracted tile from 3 to 12 nA to 25 to 63 nA, within stage
6's budget of 400 nA. The sizing's model of the comparator does not know the hysteresis, so the
sizing page still predicts stage_p's offset at 0 nA.

Stage 4 holds its decision the same way, with 0.5 % of its Iref (64 nA), a third of stage_p's
share. The rising threshold moves by the whole copy and the mean of the two thresholds by half of
it, so both stay inside stage 4's offset budget of 100 nA. The copy is a single finger, 0.3 um wide
and 21.5 um long, and on this trimmed stage it draws on TA, where the trim slice joins the
comparison node. Without it, an input held inside the band where stage 4 turns back after
deciding never gave adc8 a steady code at ff_cold and sf_cold (section The chain, subsection On the
extracted tiles). No other cell has hysteresis.

On this release's tiles the same bench, run on every extracted tile at the five corners (``make
sizing`` for tt and ss_hot, ``python3 -m adcgen.stagebench --netlists build/extracted`` for the
others), finds no toggling on stage 1, stage 2 and stage_n. Stage 3 toggles over 3 to 4 nA at
every corner, and stage_p over 3 nA at tt and 4 to 16 nA at ff_cold, sf_cold and fs_hot. Stage 4
does not toggle at any corner, and its comparator offset reads 27 to 38 nA. The tile without
hysteresis toggled over 8.5 nA at sf_cold, and with the hysteresis packed among its other devices
it toggled over 8 to 56 nA at all five corners, so the three devices now sit in an array of their
own (section Floorplan).

Stages 1 and 2 take the follower input of the input study, a flipped voltage follower. A bias
copy of 12 Iref fingers (4.8 uA) feeds the drain of a common-gate device at IN, and nothing else
loads that node at DC, so the diode carries exactly IIN plus that copy. The node drives the mirror
gates through a wide source follower with a sink of its own. The pedestal is then a finger count
of the same device as the copies that take it out again. The first version used the active input,
whose pedestal was set by the balance of short gain mirrors. It came out about 1 uA low, R(1)
read 5 to 7 % high and copy B's lower half was offset by up to 7 LSB. On stage 2 the follower is
a PMOS in an N-well of its own, tied to its source, which the layout has to give it.

The pedestal copies are cascoded on QCAS like the Iref copy. Uncascoded, their drains sat about
2 V from the diode's, and stage 2's copy B came out 0.6 LSB low.

Copy B's cascodes have a gate node of their own (CASX), so that the steps of their drains do not
reach copy A through CAS. The next stage's pedestal, which this stage pulls from OUT through the
limiter's replica, comes from a self-cascode sink. Without it the pedestal moved by 50 nA over the
residue range at tt, and a plain cascode on CAS has no room at 3.0 V and ss, where the replica's
drain falls to 0.5 V.

Every ratio of the local Iref mirror is a count of equal fingers (64 for a whole Iref). A first
run with widths scaled instead showed the kit's narrow-width effect, a 2 % error between a 3.8 um
and a 15 um device at equal density. The figures of the sizing study are on the sizing page of
this folder (``make sizing``).

The stage bench runs one transient per cell and corner rather than DC sweeps. With the
comparison node inside its dead band there is no DC path at that node, and ngspice's DC sweeps
on the PMOS-input cells fell back to pseudo-transient operating points that did not satisfy
Kirchhoff's current law (a diode carrying 26 uA for an input of 8.7 uA). The transient starts
from all nodes at zero with the supply ramped in 1 us, so every run also powers the cell up.

The comparator toggled near its threshold in the first version of the cell, over 300 to 960 nA of
input on the NMOS-input stages. Probes with the input held near the threshold found three causes,
each mended in the cell described above:

* The switch that turned copy B's cascode on shared its charge with CAS and starved copy A.
* Switching copy B off swung the drains of its units by over a volt, and the kick through their
  gate capacitance reached the input and copy A.
* Copy B reached OUT through the limiter, which pulled X a volt below OUT near Iref. X then sat
  below the comparison node, the follower conducted backwards as soon as it turned on, and the bit
  flipped back.

Copy B's steering switches were single PMOS devices at first. Near the residue limit at 3.0 V and
ss, X falls to 1.4 V, a PMOS with its body at VDD no longer conducts, and copy B's drain collapsed.
Both switches are transmission gates now.

``make sizing`` reads every cell at tt and ss_hot. With the shifted pair the bit no longer toggles on any cell,
and a(k), c(k) and R(k) of every cell lie within 0.12 % of ideal, R(k) at the middle trim code.
Copy B's offset is at most 0.11 LSB of the stage's output. The comparator offset is 3 to 32 nA,
except on stage 4 and stage_p, whose hysteresis moves it to 33 and 38 nA and to 106 and 117 nA at
tt and ss_hot, all within the budget of every stage (2^(k-1) x 25 nA). It depends on how fast the threshold ramps run: ramps five
times as fast read stage 1 at 41 nA. Part of it is therefore the comparator's lag, which differs
between rising and falling inputs.

Settling misses its lines. Stage 1 takes 93 ns at ss_hot against 90 ns, and stage 2 takes 111 ns
against 35 ns and stage 3 195 ns, where stages 3 to 8 together have 30 ns. Stage 3's units are
sized for matching at a pedestal of 800 nA. We tried two changes in stage bench runs on a changed
plan, neither kept in the tool. A pedestal of Iref/8 on stages 3 and 4 brought
stage 3 to 118 ns at tt and 141 ns at ss_hot only, as the units grew with the carry current, so
we did not keep it. The follower input on stage 3 brought it to 38 ns at tt and
46 ns at ss_hot, but raised its supply from 92 to 166 uA, with the supply already at risk (below),
so we did not keep that either. The chain's step bench will show how much of the per-stage figures
overlap.
The supply is at risk too. Steering copy B into a dump instead of switching it off costs up to
1.5 Iref per stage at large inputs, and the follower input of stages 1 and 2 draws about 80 uA of
its own at full scale. The sizing predictions add up to 1184 uA with every stage at 1.3 Iref,
before the bias cell, against 1.0 mA for the converter. At 30 uA the stages behind stage 1 see at
most the residue limit, so the chain's supply bench will read somewhat less.

The remaining faults are open rows of the pending list.

The trim slices, measured alone with DC operating points, are monotonic with the middle code
within 0.4 of a step and a span of 13.5 to 13.8 %. Away from the threshold the residue is steady,
and the residue limit holds between 1.11 and 1.22 Iref.

Two faults of the bench itself were found on the way and mended. The trim bits were PWL sources
with one point per change, so each bit ramped across the whole hold instead of stepping, and the
trim codes of every trimmed stage drifted during the schedule. Four bits switching at once
between codes 39 and 40 stalled the solver, so the codes are now walked in Gray order, and the
fingers of an off trim bit are steered to the rail instead of left floating.


The comparator
--------------

Stage 1 must decide 100 nA of net current at its comparison node within 40 ns, and 50 nA within
70 ns, at ss_hot (the adc8 architecture, section Bit cell). The first cell took about 210 ns on the
chain at tt. The decision bench (adcgen.decision) measures a decision on one cell, with the trim
slice, the input block and the next stage attached. Two slow ramps find the threshold, and a walk
of input steps then sets the net current at the comparison node to plus and minus 100 nA and
50 nA, each reached once from its own opposite and once from zero or full-scale input. A decision
time runs from the input's step to the bit's last crossing of VDD/2 within a hold of 1 us. Stage k
sees 2^(k-1) times stage 1's current at its carries, and the bench scales its levels likewise.

We probed the first cell's stage 1 on the decision bench at tt with the node voltages written out.
The first inverter's output T had to cross a dead band of 1.9 V. The follower conducted 100 nA at
0.79 V above the comparison node, and the dump, a PMOS whose well sits at VDD, needed 1.15 V below
it. On the dump side T rested at 0.31 V, where the inverter's NMOS is in triode and its gain is
about 4, so the comparison node had to fall by 120 mV before the bit turned. An AC probe of that
node, held at 1.40 V, found 176 fF, of which the trim slice with its 63 switch fingers brought
84 fF. With one switch per trim bit the same probe finds 27 fF from the slice.

The candidates, all on stage 1 with stage_p as the next stage:

* first cell: the cell of the chain on the schematic.
* cascoded first inverter: more gain ahead of the bit, with both devices cascoded on CAS and QCAS.
* smaller comparison node: one switch of 0.3/0.45 um per trim bit instead of one per finger, the
  follower and the dump at half width, and both inverters 1 um long.
* common-gate input: a common-gate device holds the comparison node and passes the difference
  into its drain S, which the first inverter reads. Its standing 800 nA is taken back at the
  comparison node by a copy of the limiter's replica current.
* class-AB pair: diodes four times as wide as the follower and the dump carry 100 nA either
  side of T, so that both conduct about 25 nA when the difference is zero. A second version
  pushes a copy of that standing current back into X.
* shifted pair, the chosen one: the PMOS of the pair follows T through an NMOS source follower
  of 0.3/4 um on 800 nA, which narrows the dead band to about 0.9 V and moves it to between
  0.1 V below and 0.8 V above the comparison node, where the first inverter keeps its gain. The
  bit comes from a copy of the first inverter whose NMOS is four times as long, which trips about
  0.4 V above the comparison node, inside the band. Two drivers give B and BN. The cell also
  takes the smaller node's trim switches, the follower and the dump at a quarter of their first
  width, the first inverter at 0.5 um and a gate diode of its own for the dump's cap.

.. begin of the comparator study, generated by adcgen.report comparator

These tables come from ``make comparator``. Decision times are rising / falling net current at the
comparison node, in ns, with the most crossings of VDD/2 by the bit in any step.

Stage 1 at ss_hot:

==========================================  ===============  ===============  ==================  =================  =========
candidate                                   100 nA           50 nA            100 nA after large  50 nA after large  crossings
==========================================  ===============  ===============  ==================  =================  =========
first cell                                  234 / 140        324 / 202        350 / 86            462 / 92           3
cascoded first inverter                     268 / 154        368 / 221        396 / 92            519 / 95           3
smaller comparison node                     126 / 66         185 / 99         72 / 53             162 / 57           3
common-gate input                           undecided / 967  undecided / 996  undecided / 904     undecided / 870    12
class-AB pair                               119 / 17         147 / 68         958 / 57            undecided / 417    9
class-AB pair, standing current taken back  119 / 19         147 / 69         959 / 57            undecided / 417    9
shifted pair (chosen)                       36 / 38          46 / 52          130 / 37            165 / 38           3
==========================================  ===============  ===============  ==================  =================  =========

Stage 1 at tt:

==========================================  ===============  ===============  ==================  =================  =========
candidate                                   100 nA           50 nA            100 nA after large  50 nA after large  crossings
==========================================  ===============  ===============  ==================  =================  =========
first cell                                  215 / 116        311 / 179        307 / 71            424 / 77           3
cascoded first inverter                     285 / 140        398 / 217        395 / 82            540 / 89           3
smaller comparison node                     119 / 57         185 / 140        56 / 40             56 / 93            3
common-gate input                           undecided / 993  undecided / 982  undecided / 935     undecided / 894    18
class-AB pair                               99 / 256         135 / undecided  994 / 380           undecided / 379    15
class-AB pair, standing current taken back  99 / 255         135 / undecided  992 / 379           undecided / 378    15
shifted pair (chosen)                       36 / 32          52 / 46          104 / 28            141 / 28           3
==========================================  ===============  ===============  ==================  =================  =========

Static figures of stage 1, tt / ss_hot: the comparator offset from the stage bench (budget
25 nA), the residue at the end of the +100 nA hold less that net current, the band where the
bit toggles on the threshold ramps, and the stage's largest supply at 1.3 Iref:

==========================================  =============  =====================  ================  ===========
candidate                                   offset (nA)    residue less net (nA)  toggle band (nA)  supply (uA)
==========================================  =============  =====================  ================  ===========
first cell                                  +23 / +16      +26.7 / +19.4          0 / 0             216 / 213
cascoded first inverter                     +29 / +19      +32.9 / +22.4          0 / 0             216 / 213
smaller comparison node                     +20 / +14      +23.3 / +16.7          3 / 3             216 / 213
common-gate input                           +8244 / +1234  +25872.0 / +25754.7    248 / 248         218 / 214
class-AB pair                               +33 / +16      +45.1 / +27.8          18 / 7            217 / 213
class-AB pair, standing current taken back  +5 / -10       +17.3 / +1.5           18 / 7            217 / 213
shifted pair (chosen)                       +12 / +4       +14.0 / +4.5           0 / 0             228 / 219
==========================================  =============  =====================  ================  ===========

Common-gate input at 3.0 V and ss_hot: the comparison node is held at 1.18 V, and S may lie from 1.31 V
(common-gate device in saturation) to 2.38 V (its source in saturation), about the inverter's trip point at 1.59 V.

.. end of the comparator study

The decision bench sets each net current from the threshold it measured, so the residue at the
end of a hold of +100 nA carries the comparator offset as well as any current the pair leaves in
it. The first cell's pair leaves none, and there the residue less the net current, 26.7 nA at tt,
agrees with the stage bench's offset of 23 nA from its own ramps.

We chose the shifted pair. It is the only candidate that meets both lines at ss_hot, and it keeps
the first cell's offset, residue and toggle band or improves them, for 12 uA more supply on stage 1.
The others fail for these reasons:

* The cascoded inverter is slower than the first cell. On the dump side T rests at 0.3 V, below
  the range in which the cascoded NMOS has any gain, and the cascodes add capacitance to T.
* The smaller comparison node halves the decision times, but T still crosses 1.9 V.
* The common-gate input oscillates. Its drain S integrates the difference, which puts a third
  pole into the loop that the follower closes, and the bit toggled in every step. The comparison
  node is held at only 1.18 V at ss_hot, where the dump needs most of that voltage to conduct.
* The class-AB pair decides 100 nA quickly from the near side, but its replica diodes, four times
  the width of the pair, are charged by the 100 nA that sets the standing current, so T follows
  slowly in large steps and the bit chattered 9 to 15 times. A faster bias needs a proportionally
  larger standing current, as the two diodes and the pair form a translinear loop, and that
  standing current adds to the residue about 12 nA at tt in this sizing. Taking it back with a
  copy moves the offset but not the chatter.

The chosen cell was reached in four probes of the decision bench on changed plans, at tt and
ss_hot, of which the last is the cell of the tables:

#. The shifter alone, with the inverters at 4 um and the bit's inverter sized for a trip point
   0.45 V above the first one: 84 to 104 ns at 100 nA.
#. With the smaller node and 1 um inverters: 37 to 54 ns at 100 nA, but the 50 nA steps toggled 9
   to 13 times at ss_hot. At 3.0 V the sized trip point of the bit's inverter fell to the edge of
   the band. A copy of the first inverter with a four times longer NMOS follows the first one's
   trip point over supply and corner, and two drivers take the load of the steering gates off it.
#. Then the 50 nA steps at tt still crossed VDD/2 three times. When the bit turned, IREF fell by
   1.3 mV and recovered over some 20 ns. At gm/ID = 4 that adds 130 nA to the Iref copy at the
   comparison node. The source was the dump's cap device, whose gate was IREF and whose channel charge
   changes as copy B enters or leaves the dump. It now has a gate diode of its own.
#. With the first inverter at 0.5 um: 36 to 38 ns at 100 nA and 46 to 52 ns at 50 nA at ss_hot,
   with single crossings.

The steps from zero input to the carry levels still cross VDD/2 three times on stage 1, and take
104 to 165 ns.
The input block's loop overshoots by about 140 mV at the mirror gate on a step from zero to the
carry, copy A runs ahead, the follower takes the excess, and the comparison node returns from it
at the 100 nA that remains. This is a matter of the input block (design review C1, below).

Every stage takes the same cell, sized from the net current it decides at its carries: 100 nA on
stages 1 and 2 and 2^(k-2) x 100 nA on the later stages, which work on half of Iref behind the x1
stage 2 (section Supply and tails). The first inverter is 0.5 um long on stages 1 and 2 and twice
as long for each doubling of that current up to 4 um, and its standing current falls with it. The tables end at 10 um, so where four times the
first inverter's length would pass that, the bit's inverter gets a wider PMOS instead. The sizing
page gives each cell's predicted decision time and standing current, and ``make sizing`` holds the
decision times against the decision bench.

adcgen.comparator predicts the decision time from the gm/ID tables. It takes the band's edges, the
bit inverter's trip point, the capacitance of the comparison node and of T, the Miller coupling
between them (the first inverter's gate-drain capacitance and the pair's gate-source
capacitance), and the first inverter's gm and output conductance. It then integrates the two
nodes as a linear pair while the copies follow the input with the input block's time constant,
and adds the delays of the bit's inverters. For stage 1 at ss_hot the model gives 46 fF at the
comparison node, 5.1 fF of Miller coupling, 4.3 fF at T, 43 uS of gm, a band from 1.21 to 2.06 V,
a trip point at 1.57 V and 6.1 ns of input lag. By hand, T's 0.36 V from the lower edge to the trip
point take 0.36 V x 5.1 fF / 100 nA = 18.4 ns once the Miller coupling limits the slope, plus
C_T (C_A + C_m) / (gm C_m) = 1.0 ns to reach that slope, plus 1.6 ns of logic, 21 ns in all. The
model's integration gives 24 ns without the input lag and 33 ns with it, against 36 ns on the bench.

On the chain
~~~~~~~~~~~~

On the decision bench stage 1 meets both lines at ss_hot. On the chain (section The chain) it
decides 100 nA at the 127/128 carry in 29 to 46 ns from below and in 64 to 75 ns from above at
tt, ff_cold, sf_cold and fs_hot, but at ss_hot it takes 116 ns from below, and the steps from full
scale and from zero into the level above the carry do not settle. We wrote out the nodes of stages
1 and 2 on a deck of the chain bench at ss_hot that steps from full scale to that level, and on
one that powers up with the input already there. Powered up there, the bit comes up 1 and stays,
at 3.0 V and at 3.3 V. From
full scale the residue first falls to zero, and stage 2's flipped voltage follower moves its gate
to the zero-current state, 2.04 V. Stage 1's bit then overshoots to 0, as it did after large steps
on the decision bench, and copy B brings its 25.5 uA onto stage 2's input faster than that gate
can follow. Stage 2's input falls to 0.2 V within 12 ns, copy B and its cascode leave saturation,
and stage 1's mirror gate G rises by 5 mV, which is about 1 uA more on copy A. The bit returns to
1, copy B recovers, G falls back, and the bit falls again. This repeats every 50 ns for the whole
hold, which is the kick of design review C1, reached through the next stage's input rather than
through turning copy B down.

Stage 2 now holds its input with a clamp (stagecell.input_clamp). An NMOS source follower from VDD
has its gate two NMOS diodes above ground, fed by a copy of the cascode bias, so it sources
current into IN only when IN falls to about 1 V, 0.9 to 1.15 V over the corners at 2 and 25 uA
from the tables. In steady state IN sits at VDD less about 1.25 V, and the follower is 0.6 V
below conduction. When copy B lands on IN, the clamp carries it until the input block's loop has
moved its gate, and copy B stays in saturation. On the stage bench with stage 2 as its load,
stage 1's bit crossed VDD/2 72 times in one falling threshold ramp at ss_hot before the clamp
(a toggle band of 99 nA) and once after it.

Supply and tails
----------------

The x1 stage 2
~~~~~~~~~~~~~~

Stage 2 is an x1 cell. It compares r(2) with Iref/2 and passes r(2) - b(2) Iref/2, so every
stage behind it works on a full scale of 12.8 uA. Its copy A and copy B are one unit each against
the diode's one, and its Iref copy at the comparison node is 32 fingers of the 64-finger local
diode. The error model takes it as a(2) = c(2) = 1 and R(2) = 1/2, with R(k) = 1/2 on stages 3 to
8 (behaviour.design_chain). The full scales F(k) then run 1, 1, 1/2, ... of Iref, and the carry
errors in LSB keep the weights 2^(8-k) of the paper's chain, since each stage still makes one bit.
For example, copy B of the x1 stage 1 % high widens the codes below the 63/64 carry by 0.64 LSB,
as it would on an x2 stage 2 (tests/test_behaviour.py).

What changes with the scale:

* Stage 2 now decides 100 nA at its carries, as stage 1 does, so it takes stage 1's first
  inverter of 0.5 um and the same 40 and 70 ns lines. Every later stage decides 2^(k-2) x 100 nA.
* The comparator offset budget of stage k is 25 nA times that scale: 25 nA on stages 1 and 2,
  50 nA on stage 3 and so on.
* With one unit per copy, c(2)/a(2) carries the whole error of two units, so the unit of the x1
  stage has twice the gate area for the same sigma. R(2) is a 32-finger copy of a 64-finger diode.
  With a diode of 32 fingers no length up to 10 um held R(2)'s threshold part within 0.34 %, so
  stage 2 keeps all of Iref as its feed, and R(2) comes out at 0.335 %, against 0.273 % on the x2
  stage 2 of the last release.
* adc_bias feeds stages 3 to 8 with 8 fingers (3.2 uA) in place of 16. Their local Iref fingers
  carry 200 nA, and on the PMOS stages a finger of the least width at gm/ID = 4 would be too wide
  for that current, so the sizing takes the first of gm/ID = 4, 5, 6 and 8 that meets the target.
* Stage 2's trim slice takes half the current per finger (an eight-finger diode in place of four),
  so its span stays at least 12.8 % of R(2). The sizing page reads 13.9 % for the slice alone at
  tt.
* On the schematic cells the residue limit of each stage is 1.05 to 1.3 of its own residue's full
  scale at every corner, so 12.8 uA on stages 2 to 8. On the extracted tiles code 255 is missing
  at the cold corners: adc8 held at 30 uA for 3 us after power-up reads code 254 at ff_cold and
  sf_cold, where its schematic reads 255 at ff_cold.

We kept the x1 cell at stage 2. It halves six stages, which is the most any position can, and
stage 1 stays x2, where copy A must resolve 50 nA at the input into 100 nA at its node. An x1 stage
3 would halve only five stages and leave stage 2's larger cell in place. We did not run the chain
with the x1 cell elsewhere.

Pedestals and tail lines
~~~~~~~~~~~~~~~~~~~~~~~~

Each stage whose input steps from full scale to zero at a carry has a tail line, 90 ns together
for stages 2 to 8, and each stage's pedestal is counted in the supply. The sizing page gives each
stage's predicted tail, (C / gm)(1 + ln(P / half an LSB)) at its pedestal P, and its share of the
supply at 30 uA. The pedestals are set per stage in the sizing as a share of the stage's own
full scale: stage 2 keeps 0.8 uA from stage 1's replica beside its input block's 4.8 uA, stages 3
and 4 take a quarter (3.2 uA) and stages 5 to 8 a sixteenth (0.8 uA). The limiter's replica
carries the next stage's pedestal, so a replica of several uA gets a diode of two fingers where
one finger would put the limit at 1.25 of the full scale. The shifter's sink and the dump cap's
diode keep 0.8 uA: at 3.2 uA the shifter moved stage 2's dead band above the bit's trip point.

The tail of a stage on the chain is the time from the previous stage's bit settling to its own,
read on the steps from full scale to zero and across the 127/128 carry. It is not the stage's
own settling alone. After a step to zero, bit k of every stage turns when r(1) falls below
Iref / 2^k, so the bits of the last stages wait for r(1) to come within 100 nA of zero, and
their tails hold the slow end of stage 1's and stage 2's inputs.

We reached the pedestals in three attempts on the tail study (``make tail-study``, adc8's schematic
at ss_hot and tt with the middle trim codes, on full scale, zero and both sides of the 63/64 and
127/128 carries), before the final cells went to ``make chain``:

.. list-table::
   :header-rows: 1

   * - attempt
     - cells
     - worst step at ss_hot (ns)
     - worst step at tt (ns)
     - failed steps at ss_hot
     - stages' supply at 30 uA, predicted (uA)
   * - 1
     - x1 stage 2, pedestals of 3.2 uA on stages 3 and 4 and 0.8 uA on stages 5 to 8, units of
       stages 5 to 8 sized by the error of their slopes
     - 462 of the settled steps
     - 285
     - 2
     - 861
   * - 2
     - as 1, with stage 2's input clamp and the replica cascoded
     - 333
     - 285
     - 0
     - 861
   * - 3
     - as 2, with 3.2 uA on stages 5 to 8
     - 274
     - not run
     - 0
     - 908

In the first attempt the steps from zero and from 128c into the 127/128 carry chattered at
ss_hot, stage 1's bit crossing VDD/2 up to 36 times, which is C1 again (section The comparator,
subsection On the chain). The clamp ended that in the second attempt, and stage 1 then decided
the 127/128 carry in 36 and 39 ns at ss_hot. Four times the pedestal on stages 5 to 8 in the third
attempt took 59 ns off the worst step but cost 47 uA, which the supply line cannot spare.

The final cells differ from the second attempt in two ways. The units of stages 5 to 8 are sized
by the error of a current at the carry, since that is what sets the carry error of an untrimmed
stage. Sized by their slopes, as in the attempts, stage 5's carry came to 0.47 LSB at 3 sigma
against 0.35. Stage 5's larger unit then takes 1.6 uA of pedestal (predicted tail 61 ns in place
of 94 ns at 0.8 uA), and a(6), which weighs fully in stage 5's carry, has a threshold target of
1.2 % so that the carry holds 0.33 LSB. The sizing page gives each untrimmed stage's carry error
at 3 sigma.

The tails stay far over their lines. After a step to zero the bits of the last stages turn only
when r(1) and r(2) have come within 100 to 200 nA of their final currents, and those inputs, with
their large matched units, are slow at their pedestals. The later stages' own pedestals move the
worst step by tens of ns, at about 5 uA of supply at 30 uA for each uA of pedestal on a stage. We
record the line as out of reach in this architecture: it needs faster inputs on stages 1 to 3
(a follower input on stage 3 as well, or stage 2's and stage 1's loops at a higher pedestal), not
larger pedestals behind them, and the supply has no room for those at 30 uA.

Slopes and currents
~~~~~~~~~~~~~~~~~~~

The stage bench reads a(k) and c(k) as slopes between two inputs, and a unit whose threshold is
off by dV adds gm(I) dV to its current. A slope between I1 and I2 therefore moves by dV times the
chord (gm(I2) - gm(I1)) / (I2 - I1), which is gm/ID in weak inversion but half of it in strong
inversion. The first sizing took gm/ID itself, which is right for a current at one point such as
the carry, and so predicted twice the INL that the first drift run read (0.38 against 0.18 LSB).
The INL now takes the chords (sizing.slope_sigmas). For example, stage 1's unit of 11.49/8 um has
0.73 mV of threshold sigma, and the chords at the bench's points are 2.87 /V for c(1) and
1.97 /V for a(1). The units give 0.73 mV x sqrt((2.87^2 + 1.97^2) / 2) = 0.180 %, the diode
0.73 mV x (2.87 - 1.97) = 0.066 %, with 0.052 % of current factor 0.199 % in all, and the INL at
2 sigma is 2 x 64 x 0.199 % = 0.25 LSB. tests/test_sizing.py holds the formula against these
hand calculations on a square-law device. The carry drift keeps the errors of currents, as the
carry is a current at the threshold.

``make drift-cell`` on this release's stage 1 (drift page, section Stage 1 over mismatch) reads
the drift from 27 C at 2 sigma as 0.15 LSB at -40 C and 0.18 LSB at 125 C, against predictions
of 0.15 and 0.21, both within 25 %. It reads the INL as 0.18 LSB against 0.25, which misses by
28 % of the prediction and stays a listed miss. The 20 samples give the 2 sigma figure to about
16 %, and the mirror study read the NMOS mismatch 8 % below the Pelgrom terms (mirrors page), so
part of the gap may be the sample and part the terms.

The units of stages 3 and 4 are sized by the slopes, as the trim takes their carry out and the
INL is what remains. That made them smaller and their tails shorter, but their carry drift is a
current, and stage 3's comes to 0.17 LSB at 125 C against the 0.15 share. The x1 stage 2 adds to
its own drift as well: 0.22 LSB at 125 C against 0.16 on the x2 stage 2 of the last release, from
R(2)'s copy of 32 fingers. Both stand in the sizing page and in ``work:sizing``.

Stage tiles and trim slices
---------------------------

adcgen.tiles draws every bit cell and trim slice of the sizing study as a tile of its own:
stage1 to stage4 (the trimmed stages), stage_n and stage_p (stages 5 to 8) and trim1 to trim4.
``make tiles`` writes them to build/gds, and sign-off runs drc, lvs and pex on all ten.

Floorplan
~~~~~~~~~

A tile is a stack of guarded arrays, one for each polarity and bulk net. All NMOS devices share a
ring of substrate taps on VSS and the PMOS devices an N-well with a ring of N-taps on VDD. The
PMOS source follower of stage 2 has its own well and ring tied to G. An array taller than 38 um
is cut into several, so that every diffusion lies within 20 um of its ring (rules LU.a and
LU.b).

Inside an array the devices stand in rows. Each device is one or more instances of the kit's
nmosHV or pmosHV PCell with several fingers on shared diffusion. Every instance has a poly bar
with gate contacts below its active, a Metal1 bar over its sources above it, and a Metal2 bar on
its drains. The rows are centred on a common line, so devices of different widths share a row.
Each row starts and ends with a single-finger dummy whose gate, source and drain are tied in
Metal1 to the ring beside it. A dummy next to a matched group copies the group's end finger, and
elsewhere it is a 0.5 um device of the same width.

Between the rows run channels of horizontal tracks, one track per net, on Metal2 and Metal4. A
gate reaches the track below its row and a source the track above, in Metal1, or in Metal3
through a via on the bar where that Metal1 column is taken. A drain always goes up in Metal3, so
the Metal3 wires in a channel come from one row only. Nets that meet more than one track, and
every port, get a vertical Metal3 spine placed over the arrays wherever Metal3 is free. The ports
are labelled on Metal3 at the top edge.

Some nets move at every decision. The comparator's T and the follower gate TP, and the logic nets
D, B and BN, swing from rail to rail. The residue nets OUT, X, BD, DMP, LG and the dump's inner
node ndc move by a volt or more when the residue changes its path. A bias node such as IREF, QCAS
or the source of an Iref diode is held only by the small currents of its devices, and 1 fF from a
net that swings 2 V moves it by millivolts. At gm/ID = 4 one millivolt on the gate of a 12.8 uA
copy is 51 nA, and the Iref copies carry that into the comparison node. We therefore keep five
sets apart: the comparator's nets, the logic nets, the residue nets, the comparison node (A, or TA
on a trimmed stage) and all other nets.

* A spine keeps 2 um from the spines of the other sets and 1 um from their Metal3 stubs.
* A track of any set but the other nets has an empty track between it and a neighbour of another
  set.
* The rails may run beside anything.

Summed over the netlists that ``make extracted`` writes, the wiring from the nets that move at a
decision to the other nets, rails left out, fell from 104 to 54 fF on stage 1 and from 106 to 46
fF on stage 4 with these rules, and to 30 to 54 fF on every stage tile but stage 2, which keeps the
earlier routing (below). On the tiles with only the
comparator's nets apart, OUT ran beside IREF in stage 1 with 14.7 fF, and BD beside nr0 in stage 4
with 7.0 fF. Now they couple by 1.9 and 1.1 fF.

Stage 2 is the exception. Its tile keeps the residue nets with the other nets, and its spines keep
their 2 um from other sets' spines only. Drawn with the residue set, its sum fell from 165 to 62
fF, while the wiring from T, TP, D, B and BN onto its input block (the clamp node vcl, qcas, IN, cas
and the follower's gate G) rose from 12 to 15 fF. The stage bench then found its bit toggling over
111, 126, 40, 34 and 148 nA at tt, ss_hot, ff_cold, sf_cold and fs_hot, and adc8 never settled
after a step from 19.26 down to 19.14 uA, just below stage 2's 191/192 decision. We have not traced
which coupling turns the bit back. Drawn the earlier way, 125 fF of the sum runs from the residue
nets to other nets, 30 fF of it from X to cas, and the bench finds no toggling at any corner. The
tile is the last release's stage2, as an XOR of the two GDS files finds no difference.

Stage 4 draws its hysteresis copy and the two switches in a small array of their own above its
other arrays. Packed among the other devices they changed the floorplan of the whole tile, and its
bit toggled on the stage bench. In their own array they leave the other arrays' devices where they
were, and only the wiring to the spines changes.

Devices that share gate, source and length form a group, and a group is placed in a
common-centroid order: the two units of copy A on both sides of the middle, then those of copy B,
and every other device halved about the middle. The diode, copy A and copy B of the x2 mirror
therefore share one centroid, and so do the Iref copies, the pedestal copies and the trim
fingers.

The sizing gives the Iref copies as many narrow fingers (0.33 to 0.61 um, 64 of them for one
Iref). The tiler merges fingers into wider ones to save area, but it merges every device of a
group by the same count, so that all fingers of a group keep one width. A first version merged
each device on its own, and the kit's narrow-width effect turned the unequal fingers into ratio
errors. The extracted stage 1 then read 69 nA of comparator offset and 0.32 LSB of copy B
offset at tt (``python3 -m adcgen.stagebench --netlists build/extracted`` on the tiles of that
version), against 32 nA and 0.11 LSB with equal fingers (``make sizing``). The cascode bias
copies of stage 1 have an odd count of fingers and are merged on their own.

The floorplan packs the groups, tallest first, into rows of a given width, either in order or
each into the first row with room for it. The tiler draws both packings at row widths from 20 to
90 um and keeps the tile of least area.

A trimmed stage brings IREF, TA, VDD and VSS out on Metal4 straps at its right edge, below its
arrays, and its trim slice brings the same nets out at its left edge at the same heights. With
their lower edges aligned, the slice placed against the stage joins all four nets, and nothing
else comes within 0.5 um of the seam (tests/test_tiles.py).

.. list-table::
   :header-rows: 1

   * - Tile
     - Picture
   * - stage1
     - .. image:: images/stage1.png
   * - stage2
     - .. image:: images/stage2.png
   * - stage3
     - .. image:: images/stage3.png
   * - stage4
     - .. image:: images/stage4.png
   * - stage_n
     - .. image:: images/stage_n.png
   * - stage_p
     - .. image:: images/stage_p.png
   * - trim1
     - .. image:: images/trim1.png
   * - trim2
     - .. image:: images/trim2.png
   * - trim3
     - .. image:: images/trim3.png
   * - trim4
     - .. image:: images/trim4.png

The pictures are made from the GDS by ``make pictures`` and show active, poly, Metal1 to Metal4
and the N-wells.

Area
~~~~

Every tile misses its share of the area budget, by a factor of 3.8 to 12.9. The areas are the
figures of ``signoff run signoff/adc.toml`` on this release's tiles, and the active column is the
merged diffusion of all drawn devices, dummies included, read from the GDS. In one adc8 (stages 5
to 8 are stage_n, stage_p, stage_n and stage_p) the tiles add up to 81600 um2, against 15600 um2
of shares and the 30000 um2 of the specification, before the bias cell and the wiring between the
tiles. Keeping the residue nets apart and the spines clear of other sets' stubs (section
Floorplan) added 5 to 9 % to the stage tiles but stages 2 and 4, from 78500 um2 in all. Stage 4
grew by 10 %, 3 % of it with those rules and the rest for the array of its hysteresis. The floorplan of least area now splits stage3, stage_n and
stage_p into fewer arrays, and the drawn active of stages 3 and 4, stage_n and stage_p, dummies
included, is 4 to 15 % smaller. Stage 1's capacitor on DG (section
Stage alternation and the bit cell) adds 124 um2 of active.

.. list-table::
   :header-rows: 1

   * - Tile
     - Area (um2)
     - Share (um2)
     - Active (um2)
     - Arrays
   * - stage1
     - 11516
     - 3000
     - 2561
     - 7
   * - stage2
     - 13950
     - 3000
     - 2500
     - 9
   * - stage3
     - 5866
     - 1200
     - 890
     - 3
   * - stage4
     - 8011
     - 1200
     - 1264
     - 5
   * - stage_n
     - 5119
     - 1200
     - 759
     - 3
   * - stage_p
     - 6156
     - 1200
     - 965
     - 4
   * - trim1
     - 7737
     - 600
     - 2388
     - 3
   * - trim2
     - 5418
     - 600
     - 1517
     - 2
   * - trim3
     - 3392
     - 600
     - 1069
     - 2
   * - trim4
     - 3136
     - 600
     - 1064
     - 2

The misses have two causes. The first is the sizing. The devices alone take 16700 um2 of active
in the cells of one adc8, and the four trim slices 6000 um2 of it, two and a half times their
share for the whole slice, since their fingers are 1.2 to 7 um wide and 8 um long for matching. Stage 2, stage 4 and stage_p
take their Iref copies as fingers of 0.33 by 10 um, which keep one width only as pairs (0.66 um),
so each of these arrays is a set of long, thin rows whose bars and channels take more area than
the gates. At these sizes adc8 cannot meet 30000 um2 however its devices are packed. A sizing
that counts area would use wider, shorter Iref fingers, fewer fingers per trim step and a shorter
trim finger, at the matching the budgets allow.

The second cause is the tiler. Channels take much of the arrays' height, because a
channel carries one track for every net of the rows on both sides, and each array pays for its
ring and margins. The tiles are 2.9 to 6.7 times their active area. Rows that face each other
across a shared gate channel, and diffusion shared between neighbouring devices of one net,
would win some of it back.

Extracted tiles
~~~~~~~~~~~~~~~

``make sizing`` runs the stage bench and the node capacitance bench on the extracted tiles as well
(sizing page, section Extracted tiles). The wiring moves the static figures little: a(k), c(k) and
R(k) stay within 0.19 % of ideal and copy B's offset within 0.12 LSB. The comparator offsets are 1
to 38 nA, within 2 nA of the schematic's, except stage_p's, whose hysteresis reads 39 and 63 nA
against the schematic's 106 and 117 nA. Stage 1 keeps its schematic miss of the 25 nA line at
ss_hot with 36 nA. The bands where the bit toggles are given for all five corners in section Stage
alternation and the bit cell. The bit latency grows by 25 to 129 % and settling by 10 to 219 %,
since the wiring loads the comparison node, the comparator's inner nodes and the mirror gate.
Stage 1 settles in 110.5 ns at tt and 119.1 ns at ss_hot against 34.6 and 45.9 ns on its
schematic, where it took 60.7 ns at tt on the last release's tile. The mirror gate of stage 1
carries 1705 fF and that of stage 2 1127 fF against the 1000 fF budget, and IN of stage 3 562 fF
and of stage_n 479 fF against 400 fF. Stage 1's and stage 2's IN and the inputs of stage 4 and
stage_p meet theirs. The schematic nodes of stage 1, stage 3 and stage_n already miss, by most of
these margins, so the input nodes are again a sizing matter.

Layout check
~~~~~~~~~~~~

``make check-layout`` runs the layout check on every array of every tile (the cells whose name
ends in _array) and on mirror_n and mirror_p. It extracts the devices of each array with
klayout.db, groups them into rows by the height of their gate centres, and fails when a row has
no dummy at either end or the ring does not close around every gate. A gate outside every
array fails the tile. The planted fault dummy_removed leaves out the left dummy of every row in
the tiles and of the mirror row in mirror_n and mirror_p, and sign-off's faults check shows the
layout check failing on all of them.


The chain
---------

The chain is the unit of design, so before any chain is laid out we put the stage cells in series
on the schematic and measure the whole converter. ``adcgen compile --stages N`` (adcgen.chain)
writes build/spice/adcN.spice for N from 4 to 8. It reads the sized stage cells and trim slices
from build/spice, checks that each file defines its cell with the ports the sizing gives, and adds
adc_bias and a top cell with the ports of the adc8 architecture, section Ports (B[N-1:0] for N
stages, TRIM1 to TRIM4 on the first four stages). A length outside 4 to 8 or a missing cell stops
the compiler with a message that names it. Stages 5 to 8 reuse stage_n and stage_p, so every
chain holds each cell once. The last residue flows into a diode of the other polarity, drawn in
the top cell at the size the stage bench uses for its load. The bias cell is adc_bias in adc8
and adc_biasN in a chain of N stages, as it has one feed per stage.

adc_bias
~~~~~~~~

IREF is sunk, so the master is an NMOS diode. We stack two diodes on it, the mirror unit below
and its cascode above, so that IREF itself is the cascode gate of every NMOS output. Each output
unit then sits at the master unit's drain voltage, and the master comes up with IREF alone, with
no bias branch that would need starting. The price is the voltage at IREF, 1.97 to 2.20 V over
the corners, which leaves the reference that will drive it about 0.8 V at 3.0 V. The NMOS outputs
feed the odd stages, the PMOS master, one finger for the offset and four uncascoded fingers for
the PMOS cascode gate. The PMOS master is a low-voltage cascode diode whose cascode gate comes
from a long diode, and its outputs feed the even stages. The half-LSB offset is one NMOS finger
(400 nA) into eight PMOS fingers, one of which pushes 50 nA into IIN.

Every finger carries Iref/64 at gm/ID = 4, like the local Iref fingers of stages 1 and 2, and a
feed is a count of them: 64 for stages 1 and 2 and 8 for the stages behind the x1 stage 2, whose
own fingers carry Iref/128 (section Supply and tails). The PMOS master takes all of Iref.
Fed with Iref/4 it would need about 260 um2 of gate per finger group to keep stage 2's feed
within its target, against 86 um2 at full Iref. The sizing picks the shortest finger whose feeds
keep the threshold part of R(k) within the stage's target (adcgen.bias). At gm/ID = 4 that sigma
depends on the length alone, and no length up to 10 um meets stage 1's 0.20 %, so the NMOS finger
is 0.33/10 um and stage 1's feed misses its target.

.. list-table::
   :header-rows: 1

   * - Stage
     - 1
     - 2
     - 3
     - 4
     - 5 to 8
   * - feed, fingers
     - 64 NMOS
     - 64 PMOS
     - 8 NMOS
     - 8 PMOS
     - 8
   * - threshold sigma of the feed (%)
     - 0.27
     - 0.33
     - 0.58
     - 0.47
     - 0.58 / 0.47
   * - target of R(k), threshold part (%)
     - 0.20
     - 0.34
     - 0.68
     - 1.36
     - 2.8 / 5.6

adc_bias alone (``chainbench.feed_currents``, tests/test_chain.py) gives every feed within
0.02 % of its nominal current at all five corners, 50.2 nA of offset and 62.9 uA from VDD, the
figure its finger count predicts (bias.supply). Its table from ``make chain`` is below.

Chain bench
~~~~~~~~~~~

``make chain`` (adcgen.chainbench, written up by adcgen.report) runs adc8's schematic at the five
corners with the middle trim codes, bench sources for IIN and IREF that return to ground, and
100 fF at IIN. Every run is one transient from all nodes at zero with the supply ramped in 1 us.

The levels come first. For each level a run holds the input at the start of a window of 0.5 uA
about the level's nominal place, ramps it up across the window at 0.1 nA/ns, holds it, ramps it
down and holds it again. A transition on the way up lies where the code was below it for the last
time, and on the way down where it was at or above it for the last time, so the glitches that
follow a carry do not count. The mean of the two readings takes out the comparators' lag. Each
singleton sits at the centre of its code as measured, full scale half an LSB above the transition
to 255, and 0 at zero input. The two levels of each carry sit 50 nA either side of the transition
into 64, 128 or 192. A level nearer than 0.4 LSB to a measured transition is marked close and kept
where it is.

The step list is the step bench's: every pair of singletons, 0 and full scale to every other
level, and the two levels of each carry to each other, each in both directions, 86 steps. They
form one closed walk, which four runs per corner take in pieces, holding each level for 1 us.
A bit has settled at its last crossing of VDD/2 after the step, a step has settled when its last
bit has, and a step fails when the code at the end of its hold is not the one the ramps measured
at its level. The decision time of a carry is the settling of the deciding stage's bit (stage 1
for 127/128, stage 2 for 63/64 and 191/192). The supply runs at tt as a staircase from 0 to 30 uA.

At sf_cold four of the eight runs of ``make chain`` stalled with a timestep too small on IREF at
a largest step of 10 ns, and so did the first run of the bench. A run that fails runs once more at
a largest step of 5 ns in a folder of its own, and the tables name it. A probe at sf_cold showed
that a 20/20 um MOS capacitor on IREF also lets the run finish, but we did not add 400 um2 of
gate to adc_bias for the simulator's sake.

.. begin of the chain tables, generated by adcgen.report chain

These tables come from ``make chain`` on build/spice/adc8.spice.

Levels, as input (uA) / expected code / distance to the nearest measured transition (LSB):

===========  =========================  =========================  =========================  =========================  =========================
level        tt                         ss_hot                     ff_cold                    sf_cold                    fs_hot
===========  =========================  =========================  =========================  =========================  =========================
0            0.000 / 0 / 0.25 close     0.000 / 0 / 0.45           0.000 / 0 / 0.14 close     0.000 / 0 / 0.36 close     0.000 / 0 / 0.17 close
code 10      0.982 / 10 / 0.50          1.003 / 10 / 0.51          0.971 / 10 / 0.50          0.993 / 10 / 0.50          0.973 / 10 / 0.50
code 35      3.490 / 35 / 0.50          3.511 / 35 / 0.51          3.481 / 35 / 0.50          3.501 / 35 / 0.50          3.482 / 35 / 0.51
code 70      6.991 / 70 / 0.50          7.010 / 70 / 0.51          6.980 / 70 / 0.50          6.999 / 70 / 0.50          6.982 / 70 / 0.50
code 105     10.501 / 105 / 0.50        10.521 / 105 / 0.50        10.493 / 105 / 0.50        10.510 / 105 / 0.50        10.494 / 105 / 0.50
code 175     17.510 / 175 / 0.52        17.528 / 175 / 0.52        17.507 / 175 / 0.52        17.518 / 175 / 0.52        17.506 / 175 / 0.53
code 210     21.013 / 210 / 0.50        21.031 / 210 / 0.51        21.007 / 210 / 0.50        21.019 / 210 / 0.50        21.009 / 210 / 0.50
full scale   25.526 / 255 / 0.50        25.549 / 255 / 0.50        25.522 / 255 / 0.50        25.535 / 255 / 0.50        25.521 / 255 / 0.50
63 (carry)   6.304 / 63 / 0.50          6.319 / 63 / 0.50          6.299 / 63 / 0.50          6.309 / 63 / 0.50          6.298 / 63 / 0.50
64 (carry)   6.404 / 64 / 0.33 close    6.419 / 64 / 0.37 close    6.399 / 64 / 0.28 close    6.409 / 64 / 0.37 close    6.398 / 64 / 0.29 close
127 (carry)  12.711 / 127 / 0.50        12.705 / 127 / 0.25 close  12.718 / 127 / 0.50        12.706 / 127 / 0.36 close  12.719 / 127 / 0.50
128 (carry)  12.811 / 128 / 0.33 close  12.805 / 128 / 0.50        12.818 / 128 / 0.20 close  12.806 / 128 / 0.47        12.819 / 128 / 0.17 close
191 (carry)  19.120 / 191 / 0.50        19.133 / 191 / 0.50        19.122 / 191 / 0.50        19.123 / 191 / 0.50        19.119 / 191 / 0.50
192 (carry)  19.220 / 192 / 0.33 close  19.233 / 192 / 0.37 close  19.222 / 192 / 0.28 close  19.223 / 192 / 0.37 close  19.219 / 192 / 0.29 close
===========  =========================  =========================  =========================  =========================  =========================

Worst step, the longest settling of each bit over all steps (ns), the steps in which a bit
crossed VDD/2 more than once, and the steps whose code was wrong at the end of the hold:

=======  ==========  ===  ===  ===  ===  ===  ===  ===  ===  ===  =======  ======
corner   worst step  ns   B7   B6   B5   B4   B3   B2   B1   B0   chatter  failed
=======  ==========  ===  ===  ===  ===  ===  ===  ===  ===  ===  =======  ======
tt       0 to 192c   320  105  154  163  179  193  233  228  320  84       0
ss_hot   0 to 192c   380  129  179  191  194  243  252  317  380  82       0
ff_cold  0 to 192c   290  73   138  145  159  178  204  241  290  84       0
sf_cold  0 to 192c   291  78   141  149  164  182  183  244  291  84       0
fs_hot   0 to 128c   397  138  172  182  201  218  266  258  397  84       0
=======  ==========  ===  ===  ===  ===  ===  ===  ===  ===  ===  =======  ======

Decision time of the deciding stage's bit on each carry step (ns):

============  ==  ======  =======  =======  ======
step          tt  ss_hot  ff_cold  sf_cold  fs_hot
============  ==  ======  =======  =======  ======
63c to 64c    45  54      39       43       44
64c to 63c    47  53      45       38       56
127c to 128c  35  36      38       29       45
128c to 127c  32  39      28       36       29
191c to 192c  39  47      33       38       38
192c to 191c  41  46      38       33       49
============  ==  ======  =======  =======  ======

Each later stage's tail, from the previous stage's bit settling to its own (ns), beside
the sizing's prediction at ss_hot and its line:

=======  ============  =====  =====  ==========  ====  ========
corner   step          stage  chain  predicted   line  line met
=======  ============  =====  =====  ==========  ====  ========
tt       255 to 0      2      22     -           25    met
tt       255 to 0      3      -10    -           20    met
tt       255 to 0      4      39     -           12    missed
tt       255 to 0      5      -8     -           10    met
tt       255 to 0      6      74     -           8     missed
tt       255 to 0      7      40     -           8     missed
tt       255 to 0      8      68     -           7     missed
tt       127c to 128c  2      12     -           25    met
tt       127c to 128c  3      13     -           20    met
tt       127c to 128c  4      18     -           12    missed
tt       127c to 128c  5      8      -           10    met
tt       127c to 128c  6      51     -           8     missed
tt       127c to 128c  7      37     -           8     missed
tt       127c to 128c  8      57     -           7     missed
ss_hot   255 to 0      2      22     69, missed  25    met
ss_hot   255 to 0      3      -7     86, missed  20    met
ss_hot   255 to 0      4      48     15, missed  12    missed
ss_hot   255 to 0      5      4      61, missed  10    met
ss_hot   255 to 0      6      70     17, missed  8     missed
ss_hot   255 to 0      7      -7     26, missed  8     met
ss_hot   255 to 0      8      120    17, missed  7     missed
ss_hot   127c to 128c  2      16     69, missed  25    met
ss_hot   127c to 128c  3      14     86, missed  20    met
ss_hot   127c to 128c  4      24     15, missed  12    missed
ss_hot   127c to 128c  5      13     61, missed  10    missed
ss_hot   127c to 128c  6      54     17, missed  8     missed
ss_hot   127c to 128c  7      -0     26, missed  8     met
ss_hot   127c to 128c  8      101    17, missed  7     missed
ff_cold  255 to 0      2      23     -           25    met
ff_cold  255 to 0      3      -13    -           20    met
ff_cold  255 to 0      4      41     -           12    missed
ff_cold  255 to 0      5      27     -           10    missed
ff_cold  255 to 0      6      3      -           8     met
ff_cold  255 to 0      7      64     -           8     missed
ff_cold  255 to 0      8      80     -           7     missed
ff_cold  127c to 128c  2      10     -           25    met
ff_cold  127c to 128c  3      11     -           20    met
ff_cold  127c to 128c  4      15     -           12    missed
ff_cold  127c to 128c  5      26     -           10    missed
ff_cold  127c to 128c  6      30     -           8     missed
ff_cold  127c to 128c  7      -3     -           8     met
ff_cold  127c to 128c  8      103    -           7     missed
sf_cold  255 to 0      2      22     -           25    met
sf_cold  255 to 0      3      -4     -           20    met
sf_cold  255 to 0      4      32     -           12    missed
sf_cold  255 to 0      5      29     -           10    missed
sf_cold  255 to 0      6      2      -           8     met
sf_cold  255 to 0      7      63     -           8     missed
sf_cold  255 to 0      8      54     -           7     missed
sf_cold  127c to 128c  2      11     -           25    met
sf_cold  127c to 128c  3      12     -           20    met
sf_cold  127c to 128c  4      17     -           12    missed
sf_cold  127c to 128c  5      9      -           10    met
sf_cold  127c to 128c  6      42     -           8     missed
sf_cold  127c to 128c  7      35     -           8     missed
sf_cold  127c to 128c  8      45     -           7     missed
fs_hot   255 to 0      2      25     -           25    met
fs_hot   255 to 0      3      -10    -           20    met
fs_hot   255 to 0      4      49     -           12    missed
fs_hot   255 to 0      5      -6     -           10    met
fs_hot   255 to 0      6      79     -           8     missed
fs_hot   255 to 0      7      -17    -           8     met
fs_hot   255 to 0      8      169    -           7     missed
fs_hot   127c to 128c  2      15     -           25    met
fs_hot   127c to 128c  3      14     -           20    met
fs_hot   127c to 128c  4      21     -           12    missed
fs_hot   127c to 128c  5      10     -           10    met
fs_hot   127c to 128c  6      65     -           8     missed
fs_hot   127c to 128c  7      46     -           8     missed
fs_hot   127c to 128c  8      92     -           7     missed
=======  ============  =====  =====  ==========  ====  ========

These tail predictions missed the chain by more than 25%:

* stage 2 on 255 to 0: predicted 69 ns, chain 22 ns
* stage 3 on 255 to 0: predicted 86 ns, chain -7 ns
* stage 4 on 255 to 0: predicted 15 ns, chain 48 ns
* stage 5 on 255 to 0: predicted 61 ns, chain 4 ns
* stage 6 on 255 to 0: predicted 17 ns, chain 70 ns
* stage 7 on 255 to 0: predicted 26 ns, chain -7 ns
* stage 8 on 255 to 0: predicted 17 ns, chain 120 ns
* stage 2 on 127c to 128c: predicted 69 ns, chain 16 ns
* stage 3 on 127c to 128c: predicted 86 ns, chain 14 ns
* stage 4 on 127c to 128c: predicted 15 ns, chain 24 ns
* stage 5 on 127c to 128c: predicted 61 ns, chain 13 ns
* stage 6 on 127c to 128c: predicted 17 ns, chain 54 ns
* stage 7 on 127c to 128c: predicted 26 ns, chain -0 ns
* stage 8 on 127c to 128c: predicted 17 ns, chain 101 ns

Settling of every step (ns), with the most crossings of any one bit in brackets:

============  ========  =======  =======  =======  =======
step          tt        ss_hot   ff_cold  sf_cold  fs_hot
============  ========  =======  =======  =======  =======
10 to 35      121 (3)   157 (3)  144 (7)  112 (3)  142 (5)
10 to 70      204 (7)   216 (4)  173 (5)  186 (5)  237 (7)
10 to 105     161 (6)   254 (6)  129 (8)  186 (6)  174 (4)
10 to 175     205 (5)   190 (6)  172 (6)  177 (5)  186 (7)
10 to 210     222 (6)   247 (5)  218 (5)  205 (6)  264 (6)
35 to 10      162 (4)   217 (4)  141 (4)  143 (4)  190 (4)
35 to 70      182 (5)   222 (5)  149 (5)  169 (5)  210 (5)
35 to 105     171 (2)   191 (5)  151 (4)  154 (4)  165 (4)
35 to 175     134 (5)   173 (6)  177 (6)  121 (6)  159 (5)
35 to 210     211 (4)   239 (5)  198 (5)  187 (5)  235 (4)
70 to 10      166 (4)   222 (6)  131 (4)  151 (4)  196 (4)
70 to 35      148 (4)   120 (3)  123 (5)  81 (3)   171 (4)
70 to 105     128 (3)   139 (3)  88 (3)   123 (3)  147 (3)
70 to 175     120 (5)   172 (5)  161 (5)  124 (5)  162 (4)
70 to 210     180 (5)   216 (8)  178 (8)  165 (5)  214 (6)
105 to 10     168 (5)   225 (5)  145 (4)  158 (5)  197 (5)
105 to 35     152 (5)   178 (4)  130 (3)  142 (5)  173 (3)
105 to 70     165 (5)   176 (3)  135 (5)  133 (3)  189 (5)
105 to 175    81 (3)    113 (3)  59 (2)   72 (3)   98 (3)
105 to 210    160 (3)   195 (3)  138 (5)  146 (3)  191 (3)
175 to 10     167 (4)   227 (5)  151 (6)  152 (5)  201 (4)
175 to 35     157 (4)   190 (4)  132 (4)  139 (4)  182 (4)
175 to 70     190 (6)   203 (4)  159 (6)  146 (4)  217 (4)
175 to 105    163 (7)   215 (7)  190 (4)  168 (5)  225 (7)
175 to 210    135 (4)   168 (5)  131 (6)  123 (5)  158 (4)
210 to 10     168 (4)   222 (6)  148 (4)  158 (6)  203 (4)
210 to 35     103 (3)   132 (3)  89 (3)   115 (3)  180 (5)
210 to 70     185 (4)   231 (6)  162 (5)  155 (4)  177 (3)
210 to 105    155 (4)   213 (6)  187 (5)  165 (3)  222 (5)
210 to 175    98 (3)    156 (3)  127 (3)  45 (3)   117 (3)
0 to 10       168 (3)   241 (4)  141 (3)  156 (3)  195 (3)
10 to 0       219 (4)   250 (4)  219 (4)  188 (4)  291 (4)
0 to 35       117 (3)   158 (3)  144 (4)  107 (3)  139 (3)
35 to 0       235 (3)   268 (3)  230 (5)  203 (3)  311 (3)
0 to 70       193 (6)   231 (4)  185 (6)  174 (6)  253 (6)
70 to 0       242 (4)   274 (6)  235 (6)  208 (6)  316 (4)
0 to 105      217 (6)   253 (7)  145 (6)  202 (6)  213 (6)
105 to 0      243 (6)   276 (4)  238 (6)  210 (6)  318 (6)
0 to 175      203 (4)   207 (6)  107 (6)  184 (4)  205 (5)
175 to 0      245 (5)   276 (5)  239 (5)  212 (7)  317 (5)
0 to 210      220 (5)   253 (5)  222 (5)  194 (5)  267 (5)
210 to 0      243 (6)   276 (6)  237 (4)  211 (4)  317 (8)
0 to 255      115 (3)   161 (3)  92 (5)   105 (3)  135 (3)
255 to 0      237 (9)   266 (7)  235 (5)  208 (9)  304 (7)
0 to 63c      167 (5)   138 (5)  120 (5)  133 (5)  202 (5)
63c to 0      237 (7)   270 (5)  233 (5)  206 (7)  311 (7)
0 to 64c      293 (8)   349 (6)  263 (8)  267 (8)  349 (8)
64c to 0      241 (4)   273 (4)  234 (6)  208 (4)  316 (4)
0 to 127c     178 (5)   206 (5)  133 (7)  151 (7)  193 (5)
127c to 0     243 (7)   276 (7)  238 (5)  211 (7)  316 (7)
0 to 128c     304 (6)   353 (6)  238 (6)  223 (6)  397 (6)
128c to 0     244 (4)   277 (4)  238 (4)  212 (4)  319 (6)
0 to 191c     164 (5)   269 (5)  102 (5)  146 (5)  181 (5)
191c to 0     241 (7)   273 (5)  238 (5)  211 (5)  313 (5)
0 to 192c     320 (8)   380 (8)  290 (8)  291 (8)  378 (8)
192c to 0     245 (4)   276 (4)  240 (6)  213 (6)  317 (8)
255 to 10     167 (5)   217 (7)  142 (5)  150 (5)  189 (5)
10 to 255     105 (5)   151 (3)  81 (5)   110 (5)  124 (5)
255 to 35     106 (6)   137 (4)  91 (3)   92 (4)   118 (5)
35 to 255     103 (3)   151 (3)  77 (3)   96 (5)   122 (3)
255 to 70     178 (5)   195 (4)  159 (5)  144 (5)  176 (5)
70 to 255     116 (3)   122 (3)  67 (5)   107 (3)  94 (3)
255 to 105    157 (6)   199 (4)  189 (5)  166 (6)  170 (5)
105 to 255    72 (2)    124 (3)  60 (5)   94 (3)   81 (2)
255 to 175    127 (4)   126 (4)  43 (3)   114 (4)  148 (4)
175 to 255    80 (4)    83 (3)   49 (5)   59 (3)   86 (4)
255 to 210    136 (4)   154 (4)  132 (4)  126 (4)  149 (4)
210 to 255    50 (1)    61 (1)   40 (2)   51 (1)   57 (1)
255 to 63c    138 (6)   206 (6)  103 (8)  111 (6)  138 (4)
63c to 255    104 (4)   124 (4)  67 (6)   91 (4)   122 (4)
255 to 64c    256 (9)   303 (9)  241 (9)  242 (7)  304 (7)
64c to 255    111 (3)   123 (3)  83 (3)   103 (3)  88 (3)
255 to 127c   120 (4)   146 (6)  81 (6)   102 (6)  139 (4)
127c to 255   87 (4)    112 (4)  55 (6)   86 (4)   113 (4)
255 to 128c   260 (11)  291 (5)  251 (7)  221 (7)  340 (7)
128c to 255   110 (3)   142 (3)  87 (5)   100 (3)  128 (3)
255 to 191c   94 (4)    184 (4)  69 (4)   87 (4)   112 (4)
191c to 255   79 (4)    93 (2)   42 (4)   51 (2)   59 (2)
255 to 192c   238 (7)   288 (7)  218 (7)  218 (7)  287 (7)
192c to 255   54 (1)    69 (1)   48 (3)   49 (1)   65 (1)
63c to 64c    213 (5)   255 (5)  194 (3)  193 (5)  252 (7)
64c to 63c    140 (3)   93 (1)   83 (1)   134 (3)  145 (3)
127c to 128c  232 (9)   258 (7)  231 (3)  200 (9)  306 (9)
128c to 127c  134 (3)   179 (3)  108 (5)  129 (3)  148 (3)
191c to 192c  207 (5)   248 (5)  188 (3)  188 (5)  246 (7)
192c to 191c  134 (3)   86 (1)   77 (1)   129 (3)  138 (3)
============  ========  =======  =======  =======  =======

Supply current at tt, adc_bias and every feed included, read at the end of each
400 ns step of a staircase in 250 nA steps, beside the sum of the stage bench's
cells at their residues and adc_bias's own current:

=================  ==========  ===================
input (uA)         chain (uA)  from the cells (uA)
=================  ==========  ===================
0.0                560         553
5.0                677         -
10.0               688         -
15.0               716         -
20.0               704         -
25.0               827         -
25.5               899         905
30.0               879         -
largest, at 25.75  899         -
=================  ==========  ===================

At 30 uA the sizing predicts 929 uA and the chain draws 879 uA, within 25% of the prediction, against the 0.95 mA target.

adc_bias alone, its odd feeds held at VDD - 1.2 V, its even feeds at 1.2 V and its offset at 1.0 V:

=======  ====================  ===========  ===============  ========
corner   worst feed error (%)  offset (nA)  own supply (uA)  IREF (V)
=======  ====================  ===========  ===============  ========
tt       +0.004                50.2         62.9             2.11
ss_hot   -0.009                50.2         62.8             2.16
ff_cold  +0.016                50.2         62.9             2.02
sf_cold  -0.012                50.2         62.9             2.20
fs_hot   +0.014                50.2         62.9             1.97
=======  ====================  ===========  ===============  ========

Misses and runs of note:

* tt: tt_step1 stalled and ran again at a largest step of 5n in tt_step1_retry_5n
* ff_cold: ff_cold_ramp1 stalled and ran again at a largest step of 5n in ff_cold_ramp1_retry_5n
* ff_cold: ff_cold_step0 stalled and ran again at a largest step of 1n in ff_cold_step0_retry_1n
* ff_cold: ff_cold_step3 stalled and ran again at a largest step of 1n in ff_cold_step3_retry_1n
* sf_cold: sf_cold_ramp0 stalled and ran again at a largest step of 1n in sf_cold_ramp0_retry_1n
* sf_cold: sf_cold_ramp1 stalled and ran again at a largest step of 5n in sf_cold_ramp1_retry_5n
* sf_cold: sf_cold_ramp3 stalled and ran again at a largest step of 5n in sf_cold_ramp3_retry_5n
* sf_cold: sf_cold_step1 stalled and ran again at a largest step of 5n in sf_cold_step1_retry_5n
* sf_cold: sf_cold_step2 stalled and ran again at a largest step of 1n in sf_cold_step2_retry_1n
* sf_cold: sf_cold_step3 stalled and ran again at a largest step of 1n in sf_cold_step3_retry_1n
* fs_hot: fs_hot_step2 stalled and ran again at a largest step of 5n in fs_hot_step2_retry_5n
* fs_hot: fs_hot_step3 stalled and ran again at a largest step of 5n in fs_hot_step3_retry_5n

.. end of the chain tables

What the chain shows
~~~~~~~~~~~~~~~~~~~~

These figures are from ``make chain`` on this release's cells, with the x1 stage 2, the pedestals
of section Supply and tails and stage 2's input clamp, all on the schematic. Every level was placed
and every one of the 86 steps ended on its expected code at all five corners, where the last cells
failed five steps at ss_hot and one at sf_cold. On the extracted tiles only the step from 0 onto the
128c level has been run, and it ends on code 128 at every corner (subsection On the extracted
tiles). The supply now meets its target, and the settling still misses.

* On every carry step at every corner the deciding stage's bit crosses VDD/2 once. Stage 1
  decides the 127/128 carry in 36 and 39 ns at ss_hot, within the 40 ns line, and in 28 to 45 ns
  at the other corners. Stage 2, now with its own 40 ns line, decides the 63/64 and 191/192 carries
  in 46 to 54 ns at ss_hot and 33 to 56 ns elsewhere.
* The worst step takes 320 ns at tt, 380 ns at ss_hot, 290 ns at ff_cold, 291 ns at sf_cold and
  397 ns at fs_hot, against 465, 509, 382, 378 and 595 ns on the last cells, 200 ns in the
  specification and 130 ns at ss_hot in the design target. The worst steps run from zero into a
  carry level. Stage 1's bit takes 73 to 138 ns of them, as the input block overshoots from zero
  and its bit crosses VDD/2 up to three times in four or five steps per corner, and the later bits
  follow.
* The tails of stages 2 to 8 (table above) add up to 250 ns on the step from full scale to zero at
  ss_hot against the 90 ns line. Stages 2, 3, 5 and 7 meet their own lines there, while stages 4, 6 and 8
  take 48, 70 and 120 ns. A gap between two bits measures how long the residue ahead of them needs
  to halve again, not the later stage alone, so the predicted tails of the stages miss the chain
  by more than 25 % everywhere and stay listed.
* The supply at tt is 560 uA with no input, 879 uA at 30 uA and 899 uA at most near 25.75 uA,
  against 0.95 mA for the design and 1.0 mA in the specification. The last cells drew 655, 1216
  and 1229 uA. The sizing predicts 929 uA at 30 uA (866 uA in the stages and 63 uA in adc_bias,
  sizing page, section Supply and tails), 6 % above the chain.
* In 82 to 84 of the 86 steps some bit still crosses VDD/2 more than once. The later bits cross
  several times while the residues ahead of them settle, as a slow input through many codes makes
  the last bits count. The plan asks each bit to cross once per step, and that stays open.

Three runs stalled at the same instant at largest steps of 10 and 5 ns (ff_cold, sf_cold and
fs_hot). A probe of the ff_cold one passed that instant at 1 ns, so a run that stalls now runs
again at 5 ns and then at 1 ns, and all three passed at 1 ns.

We checked two figures of the bench once by other means. The supply at 0 and 25.5 uA, summed from
the stage bench's cells at the residues an ideal chain gives them plus adc_bias's own 62.9 uA
(``chainbench.supply_estimate`` in ``make chain``), comes to 553 and 905 uA against the chain's
560 and 899 uA, within 2 %. On the last cells it was 644 and 1195 uA against 655 and 1186 uA. On the first cells, the settling of the worst step at tt we read off the waveform of
build/chain/tt_step3, listed row by row around the step's end. B0 is at 1.757 V at 598.54 ns
after the step and at 1.635 V at 598.75 ns, so it crosses 1.65 V at about 598.7 ns and stays
below 0.1 V after 603 ns. The bench reports 598.8 ns, the first sample after the crossing.

The smoke test of tests/test_chain.py holds adc8 at tt with the middle trim codes at each rule
singleton and at 25.6 and 30 uA for 1 us each. It read codes 10, 35, 70, 105, 175, 210, 255 and
255, all exactly the ideal ones. The start-up test ramps VDD in 1 us from all nodes at zero at
ss_hot and ff_cold with 0 and 10.5 uA at IIN. The code reached 0 and 105 and never moved again
after 1.17 to 1.74 us from the start of the ramp, within the 2 us of the test.
Those times were read on the first cells. On the cells with the shifted pair both tests pass, in
the pytest run of this release, and we did not read their times again. Since stage 1 has its
capacitor on DG, the start-up at ff_cold with 10.5 uA stalls on IREF at 0.96 us with a 10 ns
largest step, so the held runs take the chain bench's retries, and it passes at 5 ns.

On the extracted tiles
~~~~~~~~~~~~~~~~~~~~~~

``make extracted-chain`` compiles adc8 from the extracted tiles (capacitance only, as sign-off
extracts them), with adc_bias and the top cell from the schematic. The bench holds it in seven
cases and fails a case when the code still changes in the last 2 us:

* a step from 0 onto the 128c level, the nominal 127/128 transition plus 50 nA (12.80 uA), 2 us
  after power-up, held 4 us,
* a step from 0 onto 12.87 uA, just above the 128/129 transition, 2 us after power-up, held 6 us,
* 0 nA held for 8 us after power-up,
* 12 nA held for 8 us after power-up,
* 1.540 uA, on stage 4's 15/16 transition, held for 8 us after power-up,
* a step from 0 onto 12.86 uA 2 us after power-up, held 1.5 us, and then down onto 12.74 uA, just
  below the 127/128 transition, held 3 us,
* the same from 19.26 down to 19.14 uA, just below the 191/192 transition.

It also ramps the input from 1.48 to 1.62 uA at 5 nA/us, 3 us after power-up, across stage 4's
15/16 transition wherever a change of the tiles moves it. The ramp fails when the code goes longer
than 200 ns without holding still for 200 ns, up to the end of a 600 ns hold after it. Every step
takes 1 ns.

A moving input reads stage 4's burst only, so the bench also holds the input inside the band where
stage 4 turns back. At each corner a ramp at 1 nA/us over 20 nA, centred on the first code change
of the 5 nA/us ramp, finds the band from its first to its last code change. A second run ramps from
the same start at the same rate to the band's middle and holds it 4 us, and fails when the code
still changes in the last 2 us.

The chain tests run the 12.80 uA step at tt and ss_hot, the two inputs near zero at ff_cold and
fs_hot, and the 12.87 uA step, 1.540 uA, both steps down and the ramp at tt. ``make extracted-held``
runs the seven cases, the ramp and the hold in the band at every corner. The bench uses the chain
bench's deck, with the middle trim codes, 100 fF at IIN and a 10 ns largest step.

In the held study on this release's tiles (``python3 -m adcgen.chainbench --held`` on
build/extracted_chain/adc8.spice, as ``make extracted-held`` runs it) the code holds still in all
35 held cases, the ramp settles and the hold in stage 4's band gives a steady code, at every
corner. The 12.80 uA step ends on code 128 and the 12.87 uA step on code 129 at every corner. 0 nA
holds code 0, and 12 nA holds code 0, or code 1 at ff_cold and fs_hot, where 12 nA lies close to the 0/1 transition and
stage_p's hysteresis holds it (section Stage alternation and the bit cell). 1.540 uA holds code
16 at ff_cold and fs_hot, 15 at tt and ss_hot and 14 at sf_cold, as the middle trim codes and stage
4's hysteresis place the 15/16 transition differently at each corner. The step down from 12.86 to
12.74 uA ends on code 127 at tt, ss_hot and fs_hot and on 126 at ff_cold and sf_cold, where the
middle trim codes put the 126/127 transition above 12.74 uA. The step down from 19.26 to 19.14 uA
ends on code 191 at tt, ss_hot and fs_hot and on 190 at ff_cold and sf_cold.

On the ramp stage 4 decides once at every corner, and the stages behind it settle. The code
changes 5 to 8 times and holds after 119, 60, 103, 99 and 134 ns at tt, ss_hot, ff_cold,
sf_cold and fs_hot, from 1.543, 1.566, 1.530, 1.552 and 1.536 uA on. At ff_cold the ramp also
crosses the 16/17 transition at 1.619 uA. The 1 nA/us ramp finds a band of at most 0.2 nA, and
held in its middle (1.5423, 1.5647, 1.5287, 1.5512 and 1.5350 uA) the code stays on 16 at every
corner.

The chain bench's slow ramps over the windows 64c, 128c and 192c at tt, run once with
``chainbench.ramp_jobs`` and ``read_ramps`` on this release's build/extracted_chain/adc8.spice and
those windows alone, find every code from 62 to 66, 126 to 130 and 190 to 194. They put the 63/64
transition at 6.350 uA, 127/128 at 12.764 uA and 191/192 at 19.169 uA, and code 192 is 82 nA
wide. The carries of stage 3 have not been ramped on the extracted tiles.

Timing of one sample
~~~~~~~~~~~~~~~~~~~~

The linearity bench may spend 12 CPU-seconds on one mismatch sample, calibration included. We
timed the transitions of one sample on adc8's schematic at tt with the middle trim codes, in one
ngspice session of one thread, with ``python3 -m adcgen.sampletime``: both sides of one carry of
every stage 1 to 7 (126/127 and 127/128 down to 0/1 and 1/2) and 250/251 to 254/255, 19
transitions in all. adc8 had 503 MOS devices, counted through all its subcircuits, and ngspice
solved 3851 equations for it. This release's adc8, with the shifted-pair comparator, the hysteresis
of stage 4 and stage_p and stage 1's capacitor on DG, has 567 devices and 4333 equations (the one transition
of tests/test_sampletime.py),
and the timings below are those of the first cells. One Newton iteration costs 2.4 to 2.9 ms, depending on the load of
the machine.

The warm-started sweep of the adc8 architecture, section Benches, does not work on this netlist. ngspice starts every
analysis from zero, a nodeset taken from a solved state helps only at that very code, and a DC
sweep fails at the first point past a transition, even in steps of 0.1 nA. The comparator's dead
band has no DC path, and a carry moves a whole Iref into the next stage at once. Each code on
either side of a transition therefore gets its own cold start. The bench pulls every steering
gate (B and BN of each stage) to the code's bits through 100 ohm, dynamic gmin stepping finds the
operating point, and the pull is weakened in three steps and removed. The deciding stage's
comparison current, its follower's current less its dump's, is linear across both codes, so we
interpolate its zero between the two code centres.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - transitions found, with the expected code read on each side
     - 19 of 19, none by the bisection fallback
   * - largest distance from the ideal error model
     - 0.21 LSB (0/1)
   * - code sweeps (26 codes) and operating points
     - 26 and 104, 8 operating points per transition
   * - Newton iterations
     - 123429, 3400 to 6200 for each cold start
   * - CPU time of the session
     - 293 s
   * - a whole sample with the trim search and the IREF scaling, estimated
     - about 114 code sweeps, 1300 s

One sample's transitions alone take 24 times the 12 s that a whole sample may take, and a whole
sample about a hundred times. Nearly all of it is the cold start: a warm point costs 2 to 5
iterations, a cold one thousands. The estimate counts 18 search steps and 4 IREF scaling steps of
two transitions each, with fresh code sweeps on both sides, since the trims change between steps.
This ngspice build prints wall-clock time in rusage, so adcgen.sampletime takes the CPU time from
the operating system, and on an idle machine the two agreed within 0.1 %. The miss stands in the
pending list until the linearity bench finds another way.


Run times
---------

Measured on the 8-core machine this release was built on, from a clean build folder.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
   * - ``make tables``, 8 jobs
     - 30 s
     - 106 s
   * - rest of ``make`` (netlists and layouts)
     - 2.2 s
     - 2.8 s
   * - ``make tiles`` (ten tiles, each drawn at 30 row widths)
     - 42 s
     - 43 s
   * - ``signoff run signoff/adc.toml`` (twelve cells and the fault run)
     - 62 s
     - 79 s
   * - ``make sizing``, 4 jobs, with the extracted tiles, first cells
     - 15 min
     - 47 min
   * - ``make sizing``, 3 jobs beside ``make chain``, shifted-pair cells with the decision bench
     - 47 min
     - not measured
   * - ``make comparator``, 2 jobs beside ``make chain`` and ``make sizing`` (seven candidates)
     - 24 min
     - not measured
   * - ``adcgen compile --stages N``, one chain
     - 5 to 6 s
     - 5.3 to 5.7 s, 4 s of it sizing the stages from the gm/ID tables
   * - ``make chain``, 7 jobs, first cells (56 ngspice runs, 4 of them retries at sf_cold)
     - 35 min
     - about 167 min, the sum of the runs' wall times
   * - ``make chain``, 5 jobs beside ``make sizing``, shifted-pair cells (56 runs and 15 retries)
     - 67 min
     - not measured
   * - ``python3 -m adcgen.sampletime`` (19 transitions, one session)
     - 5 min
     - 293 s
   * - ``make`` of this release from a clean clone, 8 jobs (tables, netlists, ten tiles as ten jobs, five chains)
     - 58 s
     - 240 s
   * - ``make`` of the last release from a clean clone, the same day
     - 2.2 min
     - 219 s
   * - ``adcgen compile --stages N`` in that ``make`` of this release
     - about 3 s
     - 2.5 to 3.0 s
   * - ``make extracted``, twelve extractions side by side
     - 4.2 s
     - 21 s
   * - ``.ci/run`` on a clean clone (install, ``make``, ``make check``, 591 tests), first cells
     - 19 min
     - 32 min
   * - ``.ci/run`` on a clean clone up to the end of pytest (install, ``make``, 639 tests), shifted-pair cells
     - 30 min
     - 52 min

CI across the cores
~~~~~~~~~~~~~~~~~~~

``make`` and ``make check`` run independent jobs side by side, ``JOBS`` of them, every core unless
it is given. ``make`` draws each tile as a job of its own and compiles the five chains together.
``make check`` extracts the twelve cells at once, then runs pytest and the sign-off next to each
other and prints each one's output when it ends. pytest runs on ``JOBS`` workers of pytest-xdist
with ``--dist loadgroup``. Tests that share a module fixture that simulates carry one
``xdist_group`` mark, so that the fixture runs once, on one worker. Without the marks a fixture
runs on every worker that draws one of its tests: with eight workers the tests took 68 CPU-minutes,
more than one at a time, since the chain compile and the stage bench fixtures ran up to eight
times each. Every ngspice run keeps one thread and a folder of its own under its worker's pytest
folder. No test writes into build/ or doc/, and the chain tests read the chains that ``make``
compiled rather than compile their own. One test compiles adc4 and compares it with make's.

Running side by side showed one shared file. The kit's PCell loader writes each preprocessed
module into the temporary folder under a fixed name, such as via_stack_code_pre.py, imports it and
removes it, so a second process loading the library at the same moment can find its file gone. A
pytest run on eight workers failed once that way in test_tiles. adcgen.kit now loads the library
through a temporary folder of its own, and a test plants a file of that name in a process's
temporary folder and finds it untouched after the load. Tile jobs of ``make`` load the library in
parallel too and are covered by the same fix.

Two fixes made every run of the tool cheaper without changing a figure:

- The gm/ID lookup sums its 256 weighted table nodes in one array operation instead of a Python
  loop. Sizing a chain takes 2 s of CPU instead of 6 to 8 s. The cell netlists and the sizing's
  predictions came out byte for byte the same, and 880 random lookups of eight figures on both
  devices agreed with the old loop within 1e-13 of their value.
- The node capacitance bench's start-up transient records only its last 5 ns, and ngspice takes
  a fiftieth of that window, 0.1 ns, as its default largest step. The deck now gives 1 ns, the
  bench's own step. The start-up of stage_n fell from 30125 to 3400 time points, and
  stage_n and stage1 on the schematic read 434.404, 16.403 and 1538.72 fF as before, in 33
  instead of 152 CPU-seconds. Every extracted tile together took 295 instead of about 1230
  CPU-seconds, with stage1 and stage_p measured (1708 fF at G of stage1, as on the sizing page)
  and stage2 still needing a transient start.

Tests over 30 CPU-seconds in the last release, and what became of each:

.. list-table::
   :header-rows: 1

   * - test
     - before (s)
     - after (s)
     - change
   * - test_nodecap, extracted input nodes
     - 367, 3 jobs
     - 12 to 15
     - stage_n alone and the largest step. ``make sizing`` measures every extracted tile.
   * - test_chain, short chain bench on the 127/128 carry
     - 308
     - 312 to 327
     - a window from the centre of code 127 to that of 128 ramped in 1 us at the bench's slope, in
       place of five codes in 5 us, and both steps in one run. Both runs stalled at 10 ns and
       passed on their retry at 5 ns, which doubles the test.
   * - test_chain, smoke
     - 95
     - 118 to 123
     - none. The cost lies in the power-up and the level changes: held 0.5 us instead of 1 us, the
       run took the same 102 CPU-seconds, so the holds stay at 1 us.
   * - test_stagebench, residue limit at ff_cold, sf_cold and fs_hot
     - 94
     - 25 to 33
     - a run of the power-up and the three limit points alone, a fifth of the bench, held against
       the whole bench at tt within 0.001
   * - test_stagebench, extracted stage_n at tt and ss_hot
     - 85
     - 95 to 98
     - none, run once on one worker
   * - test_nodecap, schematic and stand-in runs
     - 67 and 60
     - 14 to 18 each
     - the largest step
   * - test_decision, stage 1 at ss_hot
     - 67
     - 77 to 86
     - none
   * - test_stagebench, stage_n at tt and ss_hot
     - 59
     - 69 to 75
     - none, run once on one worker
   * - test_stagebench, stand-in at tt
     - 46
     - 44 to 47
     - none
   * - test_chain, four start-ups
     - 23 to 41 each
     - 22 to 66 each
     - none
   * - test_chain, the compiled chains
     - 36
     - 0
     - read from build/spice

The before column is each test's duration in the last release's CI, one test at a time. The after
column is its duration in two runs of this release with eight workers, the CI run and a second
pytest run on its build.

.. list-table:: The ten longest tests before, ``pytest --durations=0`` one at a time in the last release's CI
   :header-rows: 1

   * - test
     - duration (s)
   * - test_nodecap: extracted input nodes hold or are listed
     - 366.5
   * - test_chain: short chain bench on the 127/128 carry
     - 307.6
   * - test_chain: smoke, singletons and full scale
     - 95.0
   * - test_stagebench: residue limit at the other corners, setup
     - 94.1
   * - test_stagebench: extracted predictions, setup
     - 85.1
   * - test_nodecap: stage_n input against the sizing, setup
     - 67.1
   * - test_decision: stage 1 decides its carry lines at ss_hot, setup
     - 66.6
   * - test_nodecap: extracted wiring adds to its nodes only, setup
     - 59.7
   * - test_stagebench: predictions hold or are listed, setup
     - 58.6
   * - test_stagebench: extracted figures stand beside the schematic, setup
     - 46.0

.. list-table:: The ten longest tests after, ``pytest --durations=10`` on eight workers in this release's CI
   :header-rows: 1

   * - test
     - duration (s)
   * - test_chain: short chain bench on the 127/128 carry
     - 312.0
   * - test_chain: smoke, singletons and full scale
     - 117.8
   * - test_stagebench: extracted predictions, setup
     - 98.1
   * - test_decision: stage 1 decides its carry lines at ss_hot, setup
     - 85.7
   * - test_stagebench: predictions hold or are listed, setup
     - 75.1
   * - test_chain: start-up at ff_cold from 0 uA
     - 65.6
   * - test_chain: start-up at ss_hot at 10.5 uA
     - 55.6
   * - test_stagebench: extracted figures stand beside the schematic, setup
     - 43.8
   * - test_chain: start-up at ff_cold at 10.5 uA
     - 42.1
   * - test_stagebench: residue limit at the other corners, setup
     - 25.0

CI on a clean clone with an empty HOME, on this 8-core machine. This release ran twice, an hour
apart, and the same tests took up to 40 % longer in the second run, so both are given.

.. list-table::
   :header-rows: 1

   * - run
     - last release
     - this release
   * - ``.ci/run``, wall
     - 33.0 min
     - 8.4 and 8.8 min
   * - ``.ci/run``, CPU
     - 53.0 min
     - 26.5 and 31.6 min
   * - pytest, wall
     - 29.1 min, one test at a time
     - 7.4 and 7.8 min on eight workers, beside the sign-off
   * - pytest, CPU
     - 58.9 min with the machine otherwise idle, in the same hour as the 24.0 min run
     - 19.4 to 24.7 min in three pytest runs on the builds of these CI runs, 24.0 min with the
       machine otherwise idle
   * - tests
     - 657 passed, 1 xpassed
     - 665 passed, 1 xpassed

The eight new tests are the compiled adc4 against make's, four of the limit run (against the
whole bench, its schedule, an unknown cell and a missing waveform), two of the chain bench's
shorter ramp and single step run, and the PCell load's temporary folder. No test was removed or
merged.

The CI time budget gives the tests 15 CPU-minutes, and they take 19.4 to 24.7. We tried three times:
eight workers alone (68 CPU-minutes), then the groups and every short form above with the smoke test
held 0.5 us (24.5), and then the smoke test back at 1 us after a direct comparison showed the
shorter holds saved nothing (19.4 to 24.7). What remains is about 950 CPU-seconds in three kinds of
run. A run of adc8 from zero costs most in its power-up and its level changes and little in its
holds: a start-up of 4 us takes 22 to 42 CPU-seconds, the smoke test 96, and the short chain bench's
two runs with their retries 312. The stage bench holds each of its 44 us at a 1 ns step, 50
CPU-seconds a corner on the schematic stage_n and 75 on the extracted one, and five of its tests'
corners need the whole bench. The decision bench takes 59 CPU-seconds at ss_hot. None of them gets
shorter without dropping a case (a corner, a start-up level) or changing a bench whose figures the
sizing page and these notes hold, so the line is missed with this figure. The locked pending list
takes no new row of ours, so the miss stands here. The CPU-seconds of single tests here were read
with getrusage around each test in the CI run, by a pytest hook loaded from outside the repository
for that run.
