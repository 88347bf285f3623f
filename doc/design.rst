Design notes
============

These notes cover what this release of adc8 holds: the two x2 mirror arrays of the bit cell,
the gm/ID tables they were sized from, the bit cells and trim slices with their layouts, and the
studies run so far. The converter itself is
described in the adc8 architecture, and the findings of the design review with their status are
in the design review page of this folder.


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

The comparator is a current comparator of the Traff kind. Its first inverter holds the comparison
node through the follower, which passes the difference to the next stage, and the dump, which
takes it to the rail. The second inverter is a copy of the first, so it trips where the first holds
the comparison node and both follower devices are off. With a logic-sized second inverter the trip
sat 0.2 V higher, where the follower already passed 20 to 30 nA, and the comparator was offset by
as much.

Copy B is never switched off. A pair of transmission gates steers it to OUT while the bit is 0 and
into a dump diode otherwise. The dump diode takes Iref at about the voltage that the next stage's
input has at Iref, so the drain of copy B hardly moves when the bit changes. Copy B passes by the
limiter, as it never carries more than Iref while the bit is 0. The dump passes at most 1.5 Iref
through a short Iref copy in series, which keeps the supply down at large inputs, far from the
threshold, where copy B then leaves saturation.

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

``make sizing`` reads every cell at tt and ss_hot. The band where the bit toggles is now 0 to 40 nA,
and a(k), c(k) and R(k) of every cell lie within 0.12 % of ideal, R(k) at the middle trim code.
Copy B's offset is at most 0.11 LSB of the stage's output. The comparator offset is 9 to 23 nA,
within the budget of every stage, but it depends on how fast the threshold ramps run: ramps five
times as fast read stage 1 at 41 nA. Part of it is therefore the comparator's lag, which differs
between rising and falling inputs.

Settling misses its lines. Stage 1 takes 84 ns at ss_hot against 90 ns, but stage 2 takes 112 ns
against 35 ns and stage 3 197 ns, where stages 3 to 8 together have 30 ns. Stage 3's units are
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

Every tile misses its share of the area budget, by a factor of 3 to 14. The areas are the
figures of ``signoff run signoff/adc.toml``, and the active column is the diffusion of all drawn
devices, dummies included. In one adc8 (stages 5 to 8 are stage_n, stage_p, stage_n and stage_p)
the tiles add up to 84900 um2, against 15600 um2 of shares and the 30000 um2 of the
specification, before the bias cell and the wiring between the tiles.

.. list-table::
   :header-rows: 1

   * - Tile
     - Area (um2)
     - Share (um2)
     - Active (um2)
     - Arrays
   * - stage1
     - 10127
     - 3000
     - 2287
     - 5
   * - stage2
     - 14366
     - 3000
     - 2600
     - 7
   * - stage3
     - 5017
     - 1200
     - 1084
     - 4
   * - stage4
     - 8002
     - 1200
     - 1283
     - 3
   * - stage_n
     - 4086
     - 1200
     - 684
     - 3
   * - stage_p
     - 7499
     - 1200
     - 1201
     - 3
   * - trim1
     - 8387
     - 600
     - 2176
     - 3
   * - trim2
     - 5882
     - 600
     - 1791
     - 2
   * - trim3
     - 5503
     - 600
     - 2095
     - 2
   * - trim4
     - 4445
     - 600
     - 1890
     - 2

The misses have two causes. The first is the sizing. The devices alone take 19000 um2 of active
in the cells of one adc8, and the four trim slices 7950 um2 of it, more than three times their
share for the whole slice, since their fingers are 1.2 to 7 um wide and 8 um long for matching. Stage 2, stage 4 and stage_p
take their Iref copies as fingers of 0.33 by 10 um, which keep one width only as pairs (0.66 um),
so each of these arrays is a set of long, thin rows whose bars and channels take more area than
the gates. At these sizes adc8 cannot meet 30000 um2 however its devices are packed. A sizing
that counts area would use wider, shorter Iref fingers, fewer fingers per trim step and a shorter
trim finger, at the matching the budgets allow.

The second cause is the tiler. Channels take 28 to 52 % of the arrays' height, because a
channel carries one track for every net of the rows on both sides, and each array pays for its
ring and margins. The tiles are 2.4 to 6.2 times their active area. Rows that face each other
across a shared gate channel, and diffusion shared between neighbouring devices of one net,
would win some of it back.

Extracted tiles
~~~~~~~~~~~~~~~

``make sizing`` runs the stage bench and the node capacitance bench on the extracted tiles as
well (sizing page, section Extracted tiles). The wiring moves the static figures little: a(k),
c(k) and R(k) stay within 0.13 % of ideal and copy B's offset within 0.12 LSB. The comparator
offsets grow to 2 to 32 nA, and stage 1 misses its 25 nA at tt with 32 nA. The dynamic figures
suffer more. The bit latency grows by 40 to 90 % and settling by up to 72 % (stage 1 from 84 to
143 ns at ss_hot), since the wiring loads the comparison node, the comparator's inner nodes and
the mirror gate, and the band where the bit toggles grows to 112 nA on stage_n. The mirror gate
of stage 1 carries 1712 fF and that of stage 2 1060 fF against the 1000 fF budget, and IN of
stage 3 1207 fF and of stage_n 450 fF against 400 fF. Only stage 4 and stage_p meet theirs. The
schematic nodes of stage 1, stage 3 and stage_n already miss, by most of these margins, so the
input nodes are again a sizing matter.

Layout check
~~~~~~~~~~~~

``make check-layout`` runs the layout check on every array of every tile (the cells whose name
ends in _array) and on mirror_n and mirror_p. It extracts the devices of each array with
klayout.db, groups them into rows by the height of their gate centres, and fails when a row has
no dummy at either end or the ring does not close around every gate. A gate outside every
array fails the tile. The planted fault dummy_removed leaves out the left dummy of every row in
the tiles and of the mirror row in mirror_n and mirror_p, and sign-off's faults check shows the
layout check failing on all of them.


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
   * - ``make sizing``, 4 jobs, with the extracted tiles
     - 15 min
     - 47 min
   * - ``.ci/run`` on a clean clone (install, ``make``, ``make check``)
     - 13 min
     - 25 min
