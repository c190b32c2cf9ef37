=========================
artbrownout design notes
=========================

These notes record the failures met in the first cut of the macro, each with the
run that showed it, its cause and the change. All runs are on the schematic, at
tt unless a corner is named.

1 Core
======

1.1 Extraction amplifier output range
-------------------------------------

The output of a five-transistor OTA stops near VB - VGS. At ff and -40 C, where
B sits at 0.64 V, this left Y 57 mV below B in simulation, and the extracted PTAT
current was wrong. The extraction amplifier is now a symmetric OTA, whose output
lies between a PMOS and an NMOS mirror, so NG can swing below the input tail
node.

1.2 Leg conveyor type
---------------------

A PMOS conveyor needs its gate about 0.35 V below X, which is under the output
range of the conveyor amplifier. The conveyor is an NMOS with its drain on X and
its source on N.

1.3 Conveyor strength
---------------------

With the conveyor at w=0.5u l=20u its gate reached the rail and X was not held.
The conveyor is now w=1u l=4u.

1.4 Extraction loop ringing
---------------------------

The start-up transient showed NG ringing with a period of about 30 µs, and the
loop bench gave a phase margin of 27 to 33°. The cause was the OTA mirror poles
near 110 kHz together with the gate capacitance on NG. The OTA mirrors were
shortened, and a 20 µm × 20 µm PMOS Miller capacitor with a series rhigh resistor
was placed across the sink. The margins that the loop bench gave with this change
are listed in the artbrownout design review, section 2 (R14).

1.5 Start-up pull-up
--------------------

With four long PMOS in series, the pull-up on start-up node D carried 28 to
37 nA, as much as the sink. D then sat at 0.29 V at -40 C, the injector leaked
into PG and the core was 34 mV off balance. The pull-up is now eight PMOS in
series against two sink units, so D falls at roughly half the nominal PTAT
current.

1.6 Slow start
--------------

On a 1 µs ramp node D rose slowly, and the core started only after about 12 µs.
A gate capacitor from D to VDD now lifts D with the supply.

1.7 Injector strength
---------------------

An injector of w=0.3u l=2u pulled PG to 0.27 V. B and Y overshot above 1 V, and
the core collapsed and restarted. The injector is now w=0.15u l=10u, and an NMOS
diode from Y to B clamps Y.

1.8 NG slew at start-up
-----------------------

After the Miller capacitor of note 1.4 was added, NG slewed into it for about
40 µs during start-up. The sink units were reduced to w=0.5u l=20u and the
extraction amplifier tail was set to 120 nA. The core then settled about 15 to
20 µs after a 1 µs ramp at tt.

1.9 Dead core lifting N
-----------------------

In the ramp transients at ff_hot, N followed VDD - 0.11 V with up to about
0.8 µA while the core was dead, because the conveyor conducted with its amplifier
unbiased. The keeper's override (w=1u l=1u) could not hold N below the level of
the restorer at 0.35 V, and only the backup NMOS on NRST kept the output in
reset. A wider override is not a fix, because it leaks tens of nA into N when hot
and shifts the trip by that current times R_L. Start-up node D now holds the
conveyor gate low until the core runs, and the override on N has since been
removed (note 3.3).

1.10 Cascoded decision node
---------------------------

The gain of N against VDD is about 1/(1/A + G_N·R_L), where A is the gain of
the conveyor amplifier and G_N the conductance that the sink and the PMOS copy
put on N. In the first cut A was about 48 and the 28 sink units put 217 nS on
N, so the gain was 5.3 V/V at tt. The node now has the parts below.

- The sink into N drains into MN, and seven NMOS cascodes (w=10u l=6u) carry
  it from N to MN. Their gate VCN is a follower from X over one sink unit, so
  VCN falls with VBE at ff and 85 C, where X leaves N the least room.
- The conveyor amplifier has a second stage, a PMOS driver on G3 with a 90 nA
  NMOS load and a 50 fF MIM capacitor from G3 to the first-stage output. X
  moves by about 0.1 mV while N crosses its range. The conveyor is w=2u l=2u,
  so that G3 stays below VDD at ss and -40 C. The gate clamp XGC is removed,
  because its leakage into X loaded G3.
- The restorer input is w=0.3u l=40u, about 0.1 V above the sink units' VGS
  at its switching current, and its NRST-gated pull-up is two long PMOS in
  series.
- The sink at Y is not cascoded (note 1.11). The sink into N has 29 units,
  which puts the code-16 falling trip at 1011.9 mV at tt.

The table below gives the held sweeps of the trip bench (`signoff sim ...
trip --schematic`) on the cells of commit 8ecd22a. The gain is read between 0.5 mV and 1.5 mV
from each trip.

+---------+-----------+-----------+------------+-----------+-----------+
| Corner  | Fall (mV) | Rise (mV) | Hyst. (mV) | Gain fall | Gain rise |
+=========+===========+===========+============+===========+===========+
| tt      | 1011.9    | none      | none       | 104 V/V   | none      |
+---------+-----------+-----------+------------+-----------+-----------+
| ff_hot  | 1057.8    | 1081.3    | 23.4       | 81.0 V/V  | 50.9 V/V  |
+---------+-----------+-----------+------------+-----------+-----------+
| ss_cold | none      | none      | none       | none      | none      |
+---------+-----------+-----------+------------+-----------+-----------+

At tt a scratch DC sweep with RST held in reset gave more than 100 V/V for N
between 0.26 V and 0.51 V, with the restorer output falling from 1.0 V to
0.06 V between N = 0.24 V and 0.45 V. At ff_hot the range with more than
50 V/V is only 0.31 V to 0.40 V of N, because X sits at 0.42 V there and the
cascode needs about 0.1 V above MN (0.17 V).

The rising trip at tt gave no figure. The held sweep found the flip at
1033.0 mV, while the whole macro's coarse sweep from 0.9 V put its bracket at
1047 mV, and the bench refuses a held trip more than 2 mV from the bracket. A
scratch sweep of the whole macro from 1.0 V upward released NRST at 1.030 V,
and the same sweep from 0.9 V stalled at 1.028 V. The coarse sweep therefore
meets a fold through the leg that, with a node gain near 100, Newton does not
cross cleanly. At ss_cold the falling sweep found no bracket, because the
keeper holds reset up to 1.14 V there (note 5.3). This item is open.

On the same cells the loop bench at tt and 1.0 V gave a phase margin of 67.7° for the core loop
and 48.6° for the extraction loop. Its run at 1.32 V was stopped after 5
minutes with no figure, and the other corners were not run. The delay bench at
tt failed its operating point at 1.2 V with "timestep too small" (note 1.13),
so no delay figure exists for these cells.

1.11 Operating point with cascoded sinks
----------------------------------------

With the sink at Y cascoded from VCN as well, the operating point of the macro
at 1.12 V and tt, with RST held in its released state, failed dynamic gmin,
true gmin and source stepping. With the cascode at Y removed it converged in
dynamic gmin stepping. Without the cascode at Y the two sinks see different
drain voltages (Y near 0.52 V, MN near 0.14 V at tt), which the trip absorbs
through the count of sink units.

1.12 Cascode bias from a diode
------------------------------

VCN was first taken from one mirror unit into an NMOS diode of w=0.15u l=40u.
It gave 0.369 V at tt and 0.35 V at ff_hot, where X is 0.42 V, and a scratch
DC sweep at ff_hot left N no range in which both the cascode and the conveyor
were saturated. The follower from X replaced it and gave VCN of 0.307 V at tt
and 0.274 V at ff_hot.

1.13 Operating point without a shunt
------------------------------------

The trip bench sets rshunt=1e12, the other benches do not. A scratch
operating point of the macro at 1.2 V and tt with NRST set high converged in
dynamic gmin stepping with rshunt=1e12, and stalled in true gmin and source
stepping without it, both with the two-PMOS pull-up of note 3.4 and with one
PMOS of w=0.15u l=80u in its place. The delay bench fails the same way. The
node that needs the shunt was not found, and this item is open.

A copy of the delay deck at tt with rshunt=1e12 added gave 3.29 µs, above the
2 µs limit. Above the trip the conveyor's second stage is saturated, with G3
at VDD and the first-stage output O3 at 0.28 V. After the step O3 rose at
about 0.2 V/µs into the Miller capacitor and the driver's gate, G3 stayed
near 0.95 V until 4 µs, and N and X fell together, X reaching 0.458 V (60 mV
below A) at 4 µs. The output swing of the first stage must be bounded above
the trip before the delay can be met.

1.14 Node that needs the shunt
------------------------------

The cells are those of commit 8ecd22a. The operating point of the delay
bench's circuit was run in scratch decks at 1.2 V and tt, with NRST set high
by a nodeset and no rshunt. In each deck a 1 Tohm resistor to VSS was placed
on every node of one group, and the table below gives the result of each
group.

.. table::

   ==================================================== ======= ==========================
   Nodes with 1 Tohm to VSS                             Count   Operating point
   ==================================================== ======= ==========================
   MN, VCN, O3, G3, D3, T3, N and X                     8       failed
   PU1 in the buffer                                    1       stopped after 9 min
   buffer, keeper, hysteresis and trim tap nodes        18      stopped after 5 min
   the same, the main nodes of bor_coremos and the      41      stopped after 5 min
   core's A, B, Y and QB
   every rhigh segment node of the core and trim        303     dynamic gmin stepping
   R1 and R2A to R2C segments                           250     source stepping
   RL and trim segments                                 45      failed
   R2A and R2B segments                                 162     failed
   R1 and R2C segments                                  88      dynamic gmin stepping
   R1 segments                                          7       failed
   R2C segments                                         81      dynamic gmin stepping
   R2C segments 41 to 81, on the VSS side               41      failed
   R2C segments 1 to 40, on the Y side                  40      dynamic gmin stepping
   ==================================================== ======= ==========================

Every run that converged gave the same point: N at 0.673 V, X at 0.683 V, A at
0.523 V, G3 at 1.199 V, O3 at 0.276 V, VCN at 0.455 V and MN at 0.300 V. The
nodes of the cascoded node and of the conveyor therefore all have a DC path at
the solution, and a shunt on them does not help. What the solver needs is a
conductance along the upper half of R2C, the 4.2 Mohm chain from Y to VSS. A
shunt on Y itself, in the 41-node row, did not serve. In the failed run of the
first row the rhigh model warned about 18500 times that a segment voltage
exceeded its vmax, and 14566 of these warnings came from segments 1 to 40 of
R2C. The solver's iterates therefore drive that chain outside the model's
range during the gmin homotopy, and the fault lies there rather than at a node
held only by off devices. The gate clamp XGC of the first cut (w=0.3u l=2u,
G3 to X) was put back in a scratch copy of bor_coremos, and the same operating
point without shunts was still in source stepping after 4 min. No circuit
change has been found for it, and this item is open. The delay bench at tt on
the cells of commit bfe16b8, which are those of 8ecd22a, failed its operating
point with "timestep too small" as before.

The bounded first-stage swing of note 1.13 and the trip bench at tt were not
run in this attempt, because both depend on an operating point that converges
without the shunt. The delay and trip figures of note 1.10 still hold for
these cells.

2 Leg
=====

2.1 Trim segment order
----------------------

With the MSB segment at the VDD end, the gate leakage of the wide LSB switch
(0.77 nA at tt while on) flowed through every segment above it and bent the trim
steps. A deck of the segment chain alone, fed by an ideal current sink, gave
steps of 3.85 to 4.07 mV at tt and 2.87 to 3.45 mV at ff and 85 C. With the LSB
segment at the VDD end and the MSB at HA, the same deck gave 3.91 to 3.95 mV at
tt and 3.93 to 3.98 mV at ff and 27 C. Tying the bulk of each switch to its
source made no difference.

3 Keeper and buffer
===================

3.1 Level restorer input
------------------------

A restorer input of w=0.15u l=10u raised the hysteresis to 115 mV, because the
NRST-gated pull-up on the restorer output then outweighed the input. The input
is back at w=0.3u l=4u, and the trip bench gave 31.0 mV of hysteresis at tt.
With the later changes and the 4 mV search of note 4.4 the clean-clone CI run
of commit f6e655f gave 27.5 mV at tt.

3.2 Settle timer
----------------

Ramp transients with an earlier state of the core showed it settling 35 to
40 µs after a 1 µs ramp at tt, and later than 60 µs at ss_cold, while the timer
ran out about 10 to 20 µs after the core started. The startup bench at tt
returned ok = 0, with the PTAT current still drifting by 31.6 % over its last
10 µs. The timer is now discharged by three sink units in series into a
7 µm × 7 µm gate capacitor. A 100 µs ramp transient of the macro at tt then
released NRST at 29 µs, and in the clean-clone CI run of commit f6e655f the
startup bench gave ok = 1 at tt and ff_hot on both ramps.

3.3 Release just below the rising trip
--------------------------------------

The function bench holds VDD 20 mV below the rising trip after a 1 µs ramp.
With the keeper pulling N to VSS, NRST was released at 27 µs at tt and then
stayed released, since that supply lies above the falling trip. A transient at
1.0125 V showed why. While N is held at VSS the PTAT sink runs deep in triode,
and when the hold lets go its channel charge kicks NG up by 13 mV and then down
by 7 mV. The sink is 25 % off for a few µs and N overshoots the restorer's
threshold. A longer timer (10 µm × 10 µm capacitor, release at 48 µs) still
released. The keeper now drives HOLD into the buffer, where an NMOS holds the
Schmitt output in reset, and N is left at its own level. The same transient
then kept NRST at 0 V for 100 µs, with N settled at 0.19 V.

3.4 Restorer pull-up in reset
-----------------------------

The pull-up that holds the restorer output high in reset was first one PMOS
of w=0.15u l=40u with its gate on NRST. With a restorer input of w=0.15u
l=40u it carried more than the load, and a scratch DC sweep at tt with RST
held in reset left the restorer output at 0.88 V with N at 0.51 V, so the
rising trip was never found. Four such PMOS in series made the operating point
at 1.12 V and tt (RST free, NRST set high) stall in source stepping, and two
in series converged in dynamic gmin stepping. A pull-up gated by PG as well
(w=0.15u l=40u, a few nA) made the trip bench find no flip in the held falling
sweep at tt and no falling bracket at ff_hot, and a restorer input of
w=0.15u l=40u with the two-PMOS pull-up put the rising trip at 1257 mV at
ff_hot. The cells hold the two-PMOS pull-up and an input of w=0.3u l=40u.

4 Simulation
============

4.1 HBT self-heating
--------------------

DC sweeps stalled with "the temperature limiting function received NaN". Every
npn13G2 carries selft=0, because at 5 nA a device warms by microkelvins only.

4.2 Transient time step
-----------------------

Transients stopped with "timestep too small" in a core npn13G2 during start-up
whenever the maximum step was 100 ns, whatever the integration options. A 10 ns
maximum step with reltol 1e-4, gear integration and trtol 1 ran. The benches use
tran 10n.

4.3 Trip search
---------------

A fresh operating point of the macro costs about 1.1 s of dynamic gmin stepping,
and near the trip it can fail outright or land in either state. Every trip is
therefore taken from DC sweeps in which each point starts from the last.

The first cut swept a seven-knot piecewise supply path with a 4 mV bracket and
a 0.05 mV pass through the whole macro's fold. The fine pass stalled at the fold
for minutes, so only trim_range kept it and every other trip sat on a 4 mV grid.
In one trip run at tt, samples 14, 23 and 89 gave 103 to 124 mV of hysteresis,
because a knot of zero length put one point of the path at 1.2 V and the rising
trip was read as the mean of 1.2 V and 1.018 V.

The search now lives in benches/trip.inc. A 2 mV sweep of the whole macro from
the end of the range where only one state exists brackets each trip. A second
sweep takes the same approach with RST held by the bench in the state before the
trip, and crosses the bracket in 0.05 mV steps. With the leg held, the sweep
meets no fold through the leg, though the held circuit can still fold (note
4.5). The held trip must lie inside the whole macro's bracket, every
point of the path must run one way between its end knots, and every measure must
find its point, or the bench fails. The include is tested on a behavioural
stand-in with known trips (tests/test_trip.py).

4.4 Held sweep
--------------

Three faults were met while the held sweep was written, each in a `signoff sim`
trip run at tt.

- Holding RST also holds NRST, which is driven from RST, so NRST never moved.
  The flip is read instead as the current that the buffer drives against the
  hold.
- A held sweep that started from a fresh operating point 5 mV below the rising
  trip landed with N at 0.68 V and the buffer released, and jumped to reset at
  the next point. The held sweep now starts at the same end as the coarse one.
- The behavioural supply repeated the knot point once, because its min and max
  terms have no slope at the knot, and ngspice accepted the first Newton step.
  The path check allows a repeated point but no step backwards or beyond 2 mV.

With this search the trip bench gave a falling trip of 1002.70 mV, a rising trip
of 1033.32 mV and 30.62 mV of hysteresis at tt, with a gain of 5.3 V/V from VDD
to N at the falling trip and 5.6 V/V at the rising one (first-cut core).
trim_range gave a span of 120.69 mV and steps from 3.848 to 3.95 mV at tt.

4.5 Rising trips in mismatch samples
------------------------------------

The clean-clone CI run of commit 303e04f gave no value for 17 of the 100 trip
samples at tt and for the trim bench at tt and 27 C. In every case the held
rising sweep failed. In some runs the solver fell back to source stepping at
the fold of the held sweep and recorded a few points with the path at its
start, which the path check refused. Such points now take the values of the
point before them, and up to three are accepted, so a trip is still resolved to
0.2 mV. With this the trim bench gave 1018.3 mV and 1050.1 mV at tt and 27 C with
code 20, and 17 of the first 20 trip samples at tt gave trips.

The other runs show a fault of the circuit. In sample 1 the coarse sweep saw
NRST rise at 0.962 V on the way up, below that sample's falling trip of
991.45 mV, as the first-cut keeper let go, and the held sweep found no rising
trip inside that bracket. The first-cut search reported a trip for such a
sample. trip_sigma is listed until the keeper of section 7.1 or another repair
removes the early release.

5 Open items
============

5.1 Detection delay
-------------------

The detection delay at tt was 2.1 to 2.2 µs, above the specification's limit
of 2 µs. After the step X and N fall together at about 0.1 V/µs. Three changes
were tried in the delay bench at tt: a clamp that keeps the conveyor gate a VGS
above X (2.15 µs), 120 nA instead of 60 nA in the conveyor amplifier (2.11 µs)
and gate capacitors to VDD on the extraction OTA's PMOS mirrors (2.18 µs). None
moved the delay below 2 µs, and all three stay in the cell. A transient
showed NG dipping by 14 mV after the step, which cuts the PTAT sink by a
quarter while N must fall. The clean-clone CI run of commit f6e655f gave
2.23 µs at tt and 2.44 µs at ff_hot. The cascoded node of note 1.10 has no
delay figure yet (note 1.13). This item is open.

5.2 Supply detector at ff_hot
-----------------------------

On the 100 µs ramp the detector output DL crossed mid-rail between 0.72 and
0.84 V of supply at tt. At ff_hot DL was already low (54 mV) at a supply of
0.36 V, so the detector threshold lies below 0.36 V and the detector does
nothing at that corner. The hold then comes from the settle timer alone. A DC
sweep of candidate detector stacks showed a VBE + VGS stack spanning about 0.9
to 1.1 V at ss_cold and 0.5 to 0.7 V at ff_hot, so one stack cannot reach the
threshold of about 0.93 V at -40 C given in the artbrownout architecture,
section 6 (Sequences), and still sit above the dead zone of the core at ff_hot
(about 0.6 to 0.65 V of supply). The final sizes were not swept per corner.
This item is open.

5.3 Supply detector at ss_cold
------------------------------

At ss_cold a DC sweep showed HOLD asserted up to 1.139 V, above the falling
trip, so the trip and function benches found the macro never released below
1.12 V. The NMOS diode of the detector (w=0.15u l=10u) adds too much VGS in the
cold. With w=4u l=0.5u a DC sweep put the threshold at 0.94 V at ss_cold and
0.61 V at tt. That change is not yet in the cell, and this item is open.

5.4 Low level of N near the trip
--------------------------------

On the slow ramp at ff_hot, N sat at 0.16 to 0.2 V below the trip rather than at
VSS, and rose gradually from 0.2 to 0.43 V through the trip with no sharp edge.
N high near the trip is 0.3 to 0.45 V at that corner, so the switching level of
the restorer cannot sit safely between the two. This item is open.

6 Layout
========

The npn pair, the resistor array and the trim leaf are drawn by the KLayout
scripts in layout/, and `make layout` writes their GDS to build/gds/. Each leaf
has its own sign-off configuration (signoff/bor_npn.toml, signoff/bor_res.toml
and signoff/bor_trim.toml), which runs the kit's DRC deck, the LVS match, the
extraction and one row on the extracted netlist at tt, ss_cold and ff_hot. The
runs in this section are on the layout unless the schematic is named. The
leaves measure as follows in `signoff run` of each configuration.

.. table::

   ======== ================= ============ ======= ====================== ===========================
   Leaf     Size (µm)         Area (µm²)   DRC     LVS                    Own row, worst corner
   ======== ================= ============ ======= ====================== ===========================
   bor_npn  116.40 × 126.26   14697        clean   225 devices, 3 ports   area ratio 8.000
   bor_res  518.56 × 46.98    24362        clean   265 devices, 7 ports   R_L/R1 1.3750
   bor_trim 116.68 × 28.00    3267         clean   42 devices, 9 ports    step error 1.35 % (ff_hot)
   ======== ================= ============ ======= ====================== ===========================

The npn array is 17 × 17 of the kit's fixed npn13G2 cell, placed at its pSD
outline (6.70 µm × 7.11 µm) so that neighbours abut. The inner 15 × 15 form
3 × 3 units of 5 × 5, with Q1 in the centre unit and the outer ring of 64
dummies with every terminal on VSS. The kit cell's substrate ring has no
contacts, so each ring is contacted and tied to VSS. Emitters and rings go to
VSS on Metal2 row strips, and each device reaches its collector track (A or QB)
on Metal3 through stacked vias. The extraction holds all 289 devices, and the
LVS match drops the 64 shorted dummies. Extracted wiring adds 91 fF to A and
468 fF to QB.

The resistor array is one row of 265 rhigh segments (w=1u l=38u) between two
dummies at each end, at a pitch of 1.9 µm. The centre segment is RL, the right
half spreads each resistor evenly and the left half is its mirror, so every
resistor has its centroid at the row centre. The segments of each resistor are
joined in series on a Metal2 track of its own above and below the row, and
substrate ties run along both VSS tracks. Extracted wiring adds 4 to 11 fF to
each port. Magic gives each rhigh body a floating node of its own, which holds
1.6 pF of the 2.2 pF that the extraction reports.

The trim leaf places its 37 segments (31 trim units and 6 hysteresis
segments) in series order in one row at a pitch of 2.9 µm, with a dummy at each
end, and joins neighbours alternately at the bottom and the top. Every bit
boundary then falls on a bottom link, where a Metal2 track per tap (VDD, T1 to
T4 and HA) runs to the bypass switches below. The switches are the kit's PMOS
PCell with 16, 8, 4, 2 and 1 fingers of 10 µm in one n-well with its own tie.
The segment lengths and finger counts are constants at the top of the script.

The views below are drawn from the GDS.

.. Written by layout/snapshot.py after make layout.

.. figure:: layout_bor_npn.png
   :width: 50%

   bor_npn

.. figure:: layout_bor_res.png

   bor_res

.. figure:: layout_bor_trim.png
   :width: 70%

   bor_trim

6.1 Metal2 pads under the npn vias
----------------------------------

The first DRC run of bor_npn reported M2.d (Metal2 area of 0.144 µm² or more)
on 225 pads, which were 0.30 µm × 0.24 µm. The pad height is fixed by the
0.21 µm space to the emitter plate, so the pads are now 0.70 µm wide.

6.2 Via1 space on the substrate ring
------------------------------------

The same run reported V1.b (Via1 space of 0.22 µm) 1156 times, on the three
Via1 per ring side that tie the ring to the emitter strip. At a pitch of
0.40 µm they were 0.21 µm apart. The pitch is now 0.45 µm.

6.3 Tie vias on the resistor risers
-----------------------------------

The first DRC run of bor_res reported V1.a and V1.b at both ends of the VSS
tracks, where Via1 of the substrate ties, placed every 1 µm, fell on the Via1
of the dummy risers. The tie vias now sit midway between two risers.

6.4 Gate bar of the single-finger switch
----------------------------------------

The first DRC run of bor_trim reported M1.d (Metal1 area of 0.09 µm² or more)
on the gate bar of the bit 4 switch, which has one finger, and the bar was
0.33 µm × 0.26 µm. Every gate bar is now at least 0.60 µm long.

6.5 Wire loads in the trim schematic
------------------------------------

The first LVS run of bor_trim refused the schematic, because its six estimated
wire loads (CT1 to CT4, CHA and CHB) are ideal elements that no layout holds.
They are taken out of cells/bor_trim.spice now that the leaf is drawn. The
schematics of bor_npn and bor_res held none.

6.6 Self-heating in the extracted npn netlist
---------------------------------------------

With the extracted bor_npn and bor_res in the trip bench at tt, ngspice ran
past its 5 minute limit after gmin and source stepping failed. The extraction
writes each npn13G2 with nx=1 alone and drops selft=0, so every device, the 64
dummies at zero current too, had its thermal node back (note 4.1). The layout
target now runs tools/extracted.py on Magic's netlist, which puts selft=0 back
on every npn13G2, and both configurations name its output
(build/extracted/own/bor_npn.spice) as the extracted netlist of bor_npn. The
trip bench then gave a falling trip of 1004.1 mV, a rising trip of 1031.6 mV
and 27.5 mV of hysteresis at tt in 10.4 s, the values of the schematic at the
4 mV bracket. At ff_hot it gave 996.24 mV and 1067 mV, and at ss_cold no trip,
as on the schematic.

6.7 Switch fingers in the extracted trim netlist
------------------------------------------------

Magic writes one PMOS per finger, 31 in all. With that netlist of bor_trim in
the trip bench at tt the operating point at the start of the sweep failed gmin
stepping and took source stepping, and the run lasted 32.7 s against 3.7 s on
the schematic. The same netlist with the fingers of each switch joined into one
instance (ng, w and the junction areas summed) ran in 4.7 s with the same
trips. tools/extracted.py joins them, and both configurations name its output
as the extracted netlist of bor_trim. The DC solution is unchanged, because
the model divides w by ng.

6.8 Floating resistor bodies
----------------------------

The loop bench instantiates the leaves themselves, so it is the one macro
bench that simulates the extracted leaves as configured. With them it took
3 min 31 s at tt against 7.9 s on the schematic, and a run of its deck with
bor_res alone extracted took 140 s. Magic gives the body of every rhigh segment
a floating node, which only capacitors reach, and the extraction ties each to
ground through 1e15 ohm. The same deck with those ties at 1 Gohm ran in 9.0 s.
tools/extracted.py now ties every floating node through 1 Gohm, and all three
configurations name its output. Each body couples to VSS with about 6 fF and to
its neighbours with under 0.6 fF, so it sits near VSS with either tie. The loop
bench then gave the same phase margins as with the 1e15 ohm ties (47.18° at tt
and 1.32 V) in 13.7 s, and 45.6° at ss_cold and 1.32 V, where the schematic
gives 45.7°. Note that the body capacitance stays on these floating nodes
rather than on the resistors, as Magic extracts it.

6.9 Trim step uniformity
------------------------

The trim_steps bench forces 0.7 µA through the leg and reads the leg
resistance at all 32 codes. The steps alternate with bit 0, and the largest
step lies 0.55 % above the mean at tt, 0.67 % at ss_cold and 1.35 % at ff_hot
(at 27 C, on the layout). At ff_hot and 85 C it reaches 1.89 %, and the
schematic gives 2.17 % there. The off-state leakage of a switch grows with its
width but saturates once its drain-source voltage exceeds a few VT. The wide
LSB switch sees 4 mV and the MSB switch 65 mV, so the LSB segment is shunted
the most. The leaf's row holds the step to the 1.6 % window of the artbrownout
architecture, section 5.4, at 27 C, where the trim code is searched and
applied. The figure at 85 C is a matter for the switch sizes and is not judged.

6.10 Macro benches on the schematic
-----------------------------------

The layout keys of the drawn leaves did not reach the macro's rows at first,
because every bench but loop instantiated artbrownout, a listed cell, and
signoff then simulated its whole schematic tree. The configuration now lists
the leaves only, and each macro deck includes benches/macro.inc, which brings
in bor_core and artbrownout as schematics. On a copy with the first-cut trip
search and all three leaves extracted, the trip bench gave a rising trip of
1118.7 mV at tt, because the operating point at the start of its sweep fell
back to a transient one. With the search of note 4.3 the trip bench gave
1002.7 mV and 1033.3 mV at tt on the extracted bor_npn, bor_res and bor_trim,
the same as on their schematics, in 35 s against 11 s (`signoff sim` at tt).
The delay bench gave 2.46 µs at tt on the extracted leaves, against 2.23 µs on
the schematic, with 468 fF of wiring on QB.

7 Repairs not yet in the cells
==============================

One repair was designed against the first-cut cells and simulated on its
own, but is not in the cells of this release, because it broke a bench that
runs today when it was joined with the rest. Its figures are from
`signoff sim` runs and scratch decks on the schematic.

7.1 Keeper on the core's PTAT share, first attempt
--------------------------------------------------

The fixed VBE + VGS detector was replaced by one mirror unit (I_P/8) against
5/3 PTAT sink units, so that the hold ends when the extracted PTAT current has
reached a set share of the core current. The start-up kick on PG was made an
NMOS driven through an inverter and switched off by a mirror unit beating a
reference drawn only while D is high, and an NMOS tied A to B while D was high.
This removed the start-up ringing at ss and -40 C, where the kick had driven the
mirror to four to five times its current and the core cycled every 9 µs.

With it the startup bench gave ok = 1 at tt, ss_cold and ff_hot on both ramps
(drift 0.02 % at ss_cold on the 1 µs ramp, against 39 % on the first cut), and
the function bench gave ok = 1 at all three corners, with 1.40 % in the early
case at ss_cold. The trip bench gave 993.46 mV and 1016.8 mV at ss_cold. DC
sweeps from 1.2 V down put the hold's end at 0.69 V at tt, 0.85 V at ss_cold,
0.53 V at ff_hot and 0.87 V at fs and -40 C, at least 100 mV below the falling
trip wherever it was swept, but the decision node failed at the same 0.85 V at
ss_cold.

Joined with the cells of this release, the held rising sweep of the trip bench
at tt crossed a fold of its own. Three points near the flip were recorded off
the supply path after source stepping failed, the path check refused them, and
the run passed its 5 minute limit on the repeated grids. The loop bench gave
44.86° at ss_cold and 1.32 V, below 45°, against 45.6° without the change. The
keeper therefore stays as in the first cut, and its rows stay listed.
