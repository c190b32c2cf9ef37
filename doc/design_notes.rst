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

1.10 Start-up kick
------------------

The kick on PG is four long NMOS in series (w=0.15u l=50u each), whose gates
are driven from D through two inverters. With its gates at 1.2 V the stack
sinks about 110 nA at tt, 130 nA at ss_cold and 80 nA at ff_hot, which the core
amplifier can overcome once the core runs. The kick ends when D falls, as
before. The run of each design below is a `signoff sim` startup run on the
1 µs ramp at ss_cold.

- In the first cut the kick was one NMOS of w=0.15u l=10u with its gate on D.
  With D at VDD it sank about 2 µA, far more than the 150 nA that the amplifier
  can source, and the run
  on commit 04b10d5 stopped at 43.3 µs with a time step too small in the npn
  array.
- A kick driven through an inverter from a node where three mirror units beat
  a reference drawn only while D is high gave ok = 1 with 0.08 % drift (commit
  be126b4). With it the macro had no operating point at 0.9 V at ss_cold, as
  gmin and source stepping failed and the solver stopped on node A, and the
  rising sweep of the trip bench ran past 10 minutes. The same point with the
  first-cut start-up converged in 3.5 s. The comparator and inverter put a
  second loop of high gain around the core, so that kick was dropped.
- The stack with its gates on D itself gave 13.8 % drift. Its 30 µm² of gate
  held D at 0.37 V at the end of the ramp against the 4 µm² capacitor to VDD,
  so the kick started only as the weak pull-up lifted D and the core started
  at about 30 µs. D is now buffered.

With the buffered stack (commit 635ed17) the startup bench gave ok = 1 at
ss_cold with -0.34 % drift on the 1 µs ramp and 0.0005 % on the 100 µs ramp,
and the operating point at 0.9 V converged in 5 s.

1.11 Trip against temperature
-----------------------------

At the falling trip the leg current and the copy j·I_P into N (j = 3/8) equal
the PTAT sink current c·I_MS (c = 7). With I_P = V_A/R2 + ΔVBE/R1 this gives

.. math::

   V_{trip} = V_A \left(1 - j \frac{R_{leg}}{R_2}\right)
            + (c - j) \frac{R_{leg}}{R_1} \Delta V_{BE}

plus every error current at N times R_leg. The trip_terms bench finds the
falling trip at code 16 as the trip bench does, takes one operating point at
that supply with RST held released, and prints each term as the trip that it
gives, in mV. The error terms are the following:

- ratio: R_leg/R1 against 1.5810, its value at tt and 27 C,
- mirror: the PJ current against 3/8 of the P2 current,
- sink: the XMN current against 7 times the XMS current,
- conveyor: X minus A,
- core offset: B minus A, carried into I_P and the current in R1,
- extraction: the XMS current against the current in R1,
- leakage: the loss along the leg (half the difference of the leg current at
  VDD and at X) and the currents into X and N from other devices.

The terms add up to the trip within 0.02 mV. R_L/R1 reads 1.3750 to 1.3752 in
every case. The table below gives the terms in mV, from `signoff sim` of
trip_terms on the schematic at each corner and temperature on commit 8d0f0b4.
At ss_cold and -40 C the held search took 9.3 minutes on a loaded host, and
that row is from commit e2fef8c, whose search is the same. A falling trip can
also be given to the deck, which then skips the search. With the coarse
bracket given at that corner (--at fall_given=0.993, commit 60c0674), every
term came within 0.61 mV of the searched row.

.. table::

   ========= ====== ======== ======== ======== ======= ======== ======= ========== ======== ========== =========
   Corner    T (°C) Trip     V_A      ΔVBE     Ratio   Mirror   Sink    Conveyor   Offset   Extraction Leakage
   ========= ====== ======== ======== ======== ======= ======== ======= ========== ======== ========== =========
   tt        -40    984.4    602.3    444.2    -0.08   -0.35    -44.44  1.77       -20.01   0.60       0.41
   tt        27     1002.6   492.9    577.0    -0.01   -0.19    -42.33  0.27       -25.76   0.31       0.52
   tt        85     1021.3   396.4    695.0    -0.03   -0.11    -39.86  1.64       -30.51   -0.22      -0.94
   ss_cold   -40    993.7    603.8    444.9    0.05    -0.32    -40.35  4.00       -19.24   0.63       0.21
   ss_cold   27     1013.1   494.8    577.5    0.16    -0.16    -37.70  2.48       -24.61   0.40       0.22
   ss_cold   85     1035.5   398.8    695.6    0.28    -0.09    -32.48  4.60       -28.79   -0.02      -2.42
   ff_hot    -40    978.2    603.3    443.5    -0.48   -0.38    -47.34  -0.46      -21.37   0.59       0.87
   ff_hot    27     995.5    494.2    576.4    -0.59   -0.21    -45.66  -1.57      -28.32   0.17       1.20
   ff_hot    85     986.4    397.9    694.2    -1.16   -0.13    -70.13  1.14       -35.26   -0.73      0.58
   ========= ====== ======== ======== ======== ======= ======== ======= ========== ======== ========== =========

The ΔVBE term moves the trip the most at every corner, by about +118 mV from
27 to 85 C and -133 mV from 27 to -40 C, and the V_A term takes back only
-96 mV and +109 mV. The pair alone leaves +21.6 to +22.1 mV hot and -23.3 to
-23.7 mV cold, almost the same at every corner, and sets the drift at tt,
at ss_cold and at ff_hot from 27 to -40 C. The error terms add less than 6 mV
there. The error term that moves the trip most is the core offset at tt
(-4.8 mV hot, +5.8 mV cold), the sink at ss_cold from 27 to 85 C (+5.2 mV),
the core offset at ss_cold from 27 to -40 C (+5.4 mV) and at ff_hot from 27 to
-40 C (+7.0 mV). At ff_hot from 27 to 85 C the sink term moves -24.5 mV and the
core offset -6.9 mV, which overturn the pair, so the trip falls by 9.2 mV. N
sits at 0.13 V at that trip against 0.17 V at 27 C, while the drain of XMS sits
at Y, near 0.4 V, so XMN carries less than 7 times XMS as it nears triode.

Note that at tt the falling trip at code 16 rises with temperature, while
finding F4 of the design review gives 1057.64 mV at -40 C and 1042.95 mV at
85 C from the trim bench with code 20 on commit fb96169. That run was not
repeated on the present cells.

The pair is flat where (c - j)·R_leg/R1 equals 9.13·(1 - j·R_leg/R2), 9.13
being the fall of V_A over the rise of ΔVBE from -40 to 85 C at tt. With
j = 3/8 that is a leg ratio of 1.31 and a trip of about 977 mV, below the
trimmed window, and the sink and offset errors take a further 68 mV off the
trip at tt and 27 C. Code 16 reaches 1003 mV only with a leg about 20 % longer
than the flat point needs, and that surplus of ΔVBE weight is the drift. A
smaller PTAT weight alone cannot cancel it, because the 16 % cut that flattens
the trip at tt would lower it by about 90 mV, beyond the trim range. The drift
is cancelled at the trimmed level by the following changes together, and none
of them is in the cells.

- A copy into N that carries PTAT current only, so that the V_A term has a
  weight of one. With PJ removed and the sink into N cut from 7 to 6.625 times
  XMS (26.5 units), the pair is flat at V_A + 9.13·ΔVBE, about 1026 mV at tt.
- The sink error removed at its source, with the drain of XMS held at the
  level of N or with both sinks cascoded, which also removes the -24.5 mV at
  ff_hot and 85 C (see note 7.1).
- The core amplifier's offset removed. B sits 2.5 mV below A at tt and 27 C
  and 3.4 mV below at ff_hot and 85 C, most likely because the load diode
  of the amplifier does not sit at the VSG of the PG mirror units that its
  output drives.

1.12 Miller capacitor against the drawn wiring
---------------------------------------------

With the drawn bor_coremos the extracted wiring and gate end caps put 159 fF on
NG, against 20 fF of estimated load, and the extraction loop's phase margin at
ss_cold and 1.32 V fell to 44.57° (`signoff sim` of the loop bench on commit
28da61e). The Miller capacitor XCC2 was widened from 20 µm to 24 µm, which
lowers the loop's unity-gain frequency against the pole on NG. With it the
startup bench at ss_cold on the 1 µs ramp gave ok = 1 (1.05 % drift over the
last 10 µs), and the leaf passed `signoff run` of its configuration.

The leaf was later rewired and the conveyor changed for the detection delay
(notes 1.13 and 6.16), which left 159 fF on NG. The loop bench on the extracted
leaves of commit 293954f gave the phase margins in the table below
(`signoff sim` at each corner with --at vdd=1.0,1.32).

.. table::

   ========= ============= ============= ================
   Corner    Supply (V)    Core loop     Extraction loop
   ========= ============= ============= ================
   tt        1.0           73.76°        50.70°
   tt        1.32          65.00°        49.71°
   ss_cold   1.0           88.84°        61.74°
   ss_cold   1.32          53.85°        48.23°
   ff_hot    1.0           80.89°        55.60°
   ff_hot    1.32          72.97°        53.38°
   ========= ============= ============= ================

1.13 Conveyor gate clamp and amplifier tail
-------------------------------------------

Above the trip the conveyor amplifier drives G3 high, and the first cut
clamped G3 with an NMOS diode (w=0.3u l=2u) from G3 to X. At 1.2 V that diode
carried the amplifier's whole output, 108 nA at tt, into X and on through the
conveyor into N. After the supply step it still carried 50 to 110 nA for about
0.5 µs, which is most of the current by which the sink into N exceeds the leg
50 mV below the trip, so X and N hardly moved (ammeter transients of the delay
deck on the extraction of commit cecfb04). The clamp is now a PMOS
(w=1u l=1u) with its gate on X, its source on G3 and its drain on VSS. It
holds G3 at about the same level, but its current no longer enters the leg,
and X sits at 0.697 V instead of 0.738 V at 1.2 V and tt (with the weak
diode below).

With the PMOS clamp alone the delay bench at ff_hot failed its operating point
with "timestep too small" in the R2 chain of bor_res, after the solver had
landed on the dead core (A at 0.03 V, NG at 0.02 V, HOLD asserted). A PMOS of
w=1u l=2u, one with its bulk on G3 and one with its gate on A failed the same
way, and one of w=0.5u left the macro in reset. A weak NMOS diode from G3 to X
(XGD, w=0.15u l=10u) beside the PMOS restores the operating point (scratch
runs of the delay deck at ff_hot on the cells of commit 293954f, with and
without XGD).

Once X falls below A, G3 must follow N down, and the amplifier gets its
current only from the error of X, which adds leg current into N at about
1.4 nA/mV. The conveyor amplifier's tail is therefore 240 nA (eight units)
instead of 120 nA.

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

2.2 Trim step in its window
---------------------------

The trim_range bench of the clean-clone CI run of commit fb96169 gave a span of
119.981 mV at ff_hot, where 120 mV needs a mean step of 3.871 mV, and a largest
step of 3.96 mV at ss_cold against the limit of 4 mV. Every step scales with the
unit segment, so the unit was lengthened by the factor that leaves the same
margin at both ends, from 8.05 µm to 8.09 µm (0.5 %). That gives a mean step of
about 3.89 mV at ff_hot and a largest step of about 3.98 mV at ss_cold. The
drawn leaf passed `signoff run` of its configuration with the longer unit, with
a step error of 1.35 % at ff_hot. The clean-clone CI run of commit 9de3e13
then gave a span of 119.991 mV at ff_hot and a largest step of 4.00 mV at
ss_cold, so the spread of the step over the corners, and not its centre,
fills the window.

The steps of that run alternate between two values about 0.05 mV apart at
every corner (3.90 and 3.95 mV at ss_cold), which is the 0.05 mV grid of the
first held search, so the largest step read up to one grid step above the
mean. The mean steps were 3.950 mV at ss_cold and 3.871 mV at ff_hot, whose
middle lies 0.6 % below the middle of the window. The unit is now 8.14 µm.
trim_range with it gave a span of 120.74 mV at ff_hot and 123.19 mV at
ss_cold (mean steps of 3.895 and 3.974 mV), and a largest step of 4.01 mV at
ss_cold on the 0.05 mV grid (`signoff sim` on commit cd0374f, with KLU in the search).

The search of note 4.3 resolves each trip well below the old grid, and the
delay work of notes 1.13 and 3.5 raised the trip and with it the leg current.
trim_range with the 8.14 µm unit on commit 25be864 then gave a span of
121.86 mV and steps of 3.892 to 3.96 mV at ff_hot, and a span of 124.41 mV and
steps of 3.98 to 4.04 mV at ss_cold, so the spread of a step over the codes is
about 0.06 mV. The unit is now 8.04 µm, which puts the mean step at ff_hot and
the largest step at ss_cold at equal margins from their limits. trim_range on
commit 152ded5 gave a span of 120.38 mV (largest step 3.91 mV) at ff_hot and
122.85 mV (steps of 3.93 to 3.99 mV) at ss_cold. The margins are 0.3 % at
both ends, so the window is full and any further change of the leg current at
the trip must be followed by the unit length.

The mirror node's leg of 1.22 Mohm gave steps of 3.76 to 3.80 mV at tt and
3.73 to 3.79 mV at ff_hot with a 13.2 µm unit (spans of 117.39 and
116.66 mV, `signoff sim` of trim_range on commit b7eaca3). The unit is now
13.61 µm, 3.1 % longer, which gave spans of 121.02 mV at tt and 120.25 mV at
ff_hot with largest steps of 3.92 and 3.91 mV (commit 912a5c5). The ss_cold
run gave no value (note 8.10), so its largest step, the upper end of the
window, was not measured with the new unit.

2.3 Hysteresis segment
----------------------

With the cells of commit 25be864 the trip bench gave 35.62 mV of hysteresis at
ff_hot, above the limit of 35 mV, 27.07 mV at tt and 20.9 mV at ss_cold. The
segment carries about 15 mV of it at tt, and the decision node and the buffer
the rest, up to 17 mV at ff_hot where the node's gain is lowest. With the six
units of the segment shortened from 5.46 µm to 5.0 µm the trip bench on commit
20f5ff9 gave 25.6 mV at tt and 33.89 mV at ff_hot, but at ss_cold its held
rising sweep ran past the 10-minute limit in the solver, and the function and
hold benches there fell back to a transient operating point at more than 20
points of it. At 5.2 µm the trip bench gave 34.63 mV at ff_hot, while at
ss_cold the trip and function benches stopped in the coarse rising sweep at
1.024 V with "timestep too small" in the npn array and the hold bench on the
1 µs ramp gave 1.42 % (`signoff sim` on commit 7e1f3ff). The rising sweeps at
ss_cold fail or pass with changes of a few tenths of a millivolt in the trip,
so their convergence, not the segment, decides there (note 4.5). The segment
stays at 5.2 µm.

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
startup bench gave ok = 1 at tt and ff_hot on both ramps. Note 3.4 replaces
this timer.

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

3.4 Headroom keeper
-------------------

The keeper releases on the core's own state rather than on a supply level. Two
current comparators read the gate lines PG and NG, so every unit carries the
current of a mirror unit (I_P/8) or of a PTAT sink unit (I_PTAT/4), and their
ratio r says how much of the core's current is PTAT. In a running core r is
flat above about 0.95 V. It falls as the core's PMOS mirror loses headroom
into A, B and Y, and it is near zero in a core that runs on its resistors.

- The headroom detector DL compares three mirror units with five sink units,
  so it is low for r above 3/5. HOLD follows it directly.
- The start detector DS compares one mirror unit with three sink units, so it
  is low for r above 1/3. It only resets the settle timer.
- The settle timer T is held at VSS while DS is high and is then charged
  through one mirror unit and eight long PMOS (w=0.15u l=50u) in series, with
  their gates on VSS, into a 17 µm × 17 µm MIM capacitor to VSS. An inverter
  with a strong NMOS reads T near the NMOS threshold.

HOLD is asserted while DL is high or T is below that threshold. Each
comparator drives its node with the full surplus of one side, so DL and DS
sit within 50 mV of a rail in a running core at every corner, and every node
of the keeper has a DC path.

The table below gives the ratio in a running core at 1.2 V and the supply at
which HOLD is asserted in a falling DC sweep of the macro in 10 mV steps (a
scratch deck run with `signoff sim` on commit 7c454f3 at tt and ss_cold and
on commit 88d9574 at ff_hot). The falling trip is the whole macro's in the
same sweep. The sweep at ss_cold needed no fallback
of the solver, and the one at tt one transient operating point.

.. table::

   ========= ============ ========== ============== ===================== ============
   Corner    r at 1.2 V   Margin     HOLD from (V)  Falling trip (V)      Distance
   ========= ============ ========== ============== ===================== ============
   tt        1.04         73 %       0.685          1.005                 320 mV
   ss_cold   0.79         31 %       0.845          0.995                 150 mV
   ff_hot    1.24         107 %      0.615          0.985                 370 mV
   ========= ============ ========== ============== ===================== ============

The threshold of DL is set by the decision node, not by the supply. At
ss_cold N stayed below 0.1 V down to 0.84 V and rose to 0.39 V at 0.82 V,
where r was 0.49, so HOLD must be asserted above 0.835 V there. A detector
at 1/3 alone, in the same sweep on a variant that was not committed, let
NRST rise to VDD at 0.82 V. At ff_hot the
hold is not ended by DL (r is still 0.94 at 0.60 V) but by T, whose DC level
falls with the supply (see below).

The settle timer must cover the core's start-up, which after a 1 µs ramp at
ss_cold starts twice. A transient of the macro at ss_cold (scratch deck on
commit 9110973) showed the first start at 8 µs, a sink unit overshooting to
131 nA at 14 µs, a collapse onto the resistors (sink unit below 1 nA from 20
to 25 µs) and a second start at 28 µs. On a ramp to 0.997 V, 20 mV below the
rising trip, the second start came at 38 µs, and N read high until 53 µs,
while r was still 0.63 to 0.65. The wait after the last start must
therefore be at least 17 µs at 0.997 V but less than 22 µs at 1.2 V for NRST
to be released within 50 µs of the ramp. The PMOS chain in strong inversion
carries 7.9 nA at 1.0 V at every corner and 13.6 nA at 1.2 V at ss_cold, so
the wait is longer near the trip. The table below gives the times read in
those transients, from the start of the ramp (scratch deck run with `signoff
sim` on commit 7c454f3 at ss_cold and on commit 4c48cf3 at ff_hot, whose timer
had a MOS capacitor of about the same value). The last start is the last time
r rose through a third.

.. table::

   ========= =========== ===================== ================ ================
   Corner    Supply (V)  Last start (µs)       HOLD ends (µs)   N low from (µs)
   ========= =========== ===================== ================ ================
   ss_cold   1.2         29                    42.8             (above trip)
   ss_cold   0.997       36                    58.6             53.0
   ff_hot    1.2         19                    34.2             (above trip)
   ff_hot    1.036       24                    43               28
   ========= =========== ===================== ================ ================

The early case at ss_cold thus has 5.6 µs to spare, and the release at 1.2 V
comes 8 µs before the 50 µs limit. The `signoff sim` function runs on commit
7c454f3 gave ok = 1 with early_pct of 0.48 % at tt and 0.035 % at ff_hot.

The runs of the project's benches with this keeper (`signoff sim` on the
schematic of the keeper) gave the figures in the table below. The function,
trip and hold runs at ss_cold, the function run at ff_hot and that at tt are
on commit 88d9574,
the keeper of this release. The others are on commit 7c454f3, which differs only in the
timer's reset (see the faults below), and the startup runs at tt on commit
4c48cf3. The hold runs at ff_hot are mismatch samples 1 and 2
(`--samples 2`).

.. table::

   ========= ===================================== ============================
   Corner    Bench                                 Result
   ========= ===================================== ============================
   tt        function                              ok, early_pct 0.48 %
   tt        trip (36 s)                           1002.5 mV, 1033.1 mV
   tt        hold, 1 µs ramp (2 min 13 s)          nrst_pct 0.71 %
   tt        startup, 1 µs and 100 µs              ok, drift -0.055 %, 0.023 %
   ss_cold   function (5 min 30 s)                 ok, early_pct 1.41 %
   ss_cold   startup, 1 µs and 100 µs              ok, drift 0.29 %, 0.065 %
   ss_cold   trip (34 s)                           993.65 mV, 1016.9 mV
   ss_cold   hold, 1 µs and 100 µs ramps           no value (see below)
   ff_hot    function                              ok, early_pct 0.035 %
   ff_hot    trip (31 s)                           985.8 mV, 1055.6 mV
   ff_hot    hold, 1 µs ramp, 2 samples            nrst_pct 0.043 %, 0.044 %
   ff_hot    hold, 100 µs ramp, 2 samples          nrst_pct 0.036 %, 0.037 %
   ff_hot    startup, 1 µs and 100 µs              ok, drift -0.002 %, 0.003 %
   ========= ===================================== ============================

The hold bench at ss_cold gives no value, for the reason given in the last
item below, while the function bench's same rising sweep converged there. One hold run at ff_hot took 2.5 to 4 minutes.

The faults below were met on the way, each in a `signoff sim` run of a
scratch deck or bench on the schematic of the keeper.

- A timer inverter at VDD/2 cancelled the supply dependence of the chain, as
  the threshold rose with the supply as much as the current. The early case
  at ss_cold released HOLD at 48.8 µs with N at 0.55 V. The inverter is now
  skewed (PMOS w=0.15u l=2u, NMOS w=1u l=0.5u).
- A gate capacitor from T to VDD lifted T to 0.3 V on the 10 µs ramp of the
  function bench at ff_hot, where DS stays low in the dead core (next item),
  and NRST followed VDD from 0.35 V (ramp_pct 99.9 % on commit 4c48cf3). A
  PMOS in a well on VSS is depleted below the inverter's threshold, and with
  it the wait at ss_cold ended 9 µs earlier (commit 4faff92). The timer
  capacitor is now a MIM capacitor to VSS.
- At ff_hot the core is dead for the first 16 µs after the ramp, and its
  leakage gives sink and mirror units about 1 nA each with a ratio above 1, so
  DS and DL fall. The mirror unit in series with the chain limits the timer
  to that current, and T reached only 0.06 V by 20 µs.
- A single reset NMOS of w=0.3u l=1u on T leaked enough at ff_hot to hold T
  at 0.94 V at 1.2 V in DC, and HOLD was asserted from 0.815 V (commit
  9110973). Two NMOS of w=0.3u l=4u in series moved this to 0.555 V (commit
  4c48cf3), and 0.575 V with the MIM capacitor (commit 7c454f3). The node
  between the two is defined only by leakage when DS is low, and on commit
  964e86a the first point of the trip bench's rising sweep at ss_cold
  (0.9 V) was still in true gmin stepping after 6 minutes. The reset is now
  one NMOS of w=0.3u l=8u, with which HOLD is asserted from 0.615 V. T still sits 0.21 V below VDD at 1.2 V and ff_hot, which lengthens
  the wait there by about a third. The leaking device was not found.
- On commit 9110973 the coarse rising sweep of the function bench at ff_hot
  failed Newton at the buffer's flip at 1.056 V, and its transient operating
  point landed in a core state with NG at 0.33 V instead of 0.216 V. The sweep
  then bracketed the rising trip at 1.089 V and the held sweeps found no trip.
  The DC solution of the macro is the same with this keeper (a scratch sweep
  from 0.9 V flipped at 1.055 V, as without any keeper), and on commit 4c48cf3
  the same bench converged through the flip and gave 1055.6 mV.
- The whole macro's DC sweeps at ss_cold depend on the solver's path more
  than on the keeper. On the cells of commit cecfb04 with the keeper
  replaced by a tie from HOLD to VSS, the trip bench at ss_cold converged in
  its coarse sweeps and in the held falling sweep (993.75 mV), but the held
  rising sweep failed dynamic gmin, true gmin and source stepping at every
  point at the buffer's flip near 1.017 V and fell back to a transient
  operating point, 10 times in the first 8 minutes, with no "timestep too
  small". The hold bench at ss_cold on commit 9110973 did the same 29 times
  and stopped after 14 minutes with "timestep too small" in the npn array.
  On commit 88d9574 the trip bench crossed both held sweeps without a
  fallback in 34 s, while the hold bench's coarse rising sweep, the same
  sweep from a fresh operating point at 0.9 V, fell back to a transient
  operating point from its first point and stopped at 1.036 V with
  "timestep too small" in the npn array after 4 minutes, without a value.
  The keeper's own falling DC sweep at ss_cold from 1.2 V down to 0.78 V
  needed no fallback. This item is open, and the hold at ss_cold rests on
  the transients in the second table above.

The second keeper (commit 7094227) used one comparator at 2/3, two mirror
units against three sink units, for both the hold and the timer, and a timer
discharged by a third of a sink unit into a 7 µm × 7 µm capacitor. Its ratio
margin at ss_cold was 15 %, each dip of r during the core's second start
restarted its timer, and NRST was still low 50 µs after the 1 µs ramp there.
The first-cut keeper, a VBE + VGS stack, held reset up to 1.139 V at ss_cold
and let go below 0.36 V at ff_hot.

3.5 Restorer charge current
---------------------------

The restorer's output A was charged by one mirror unit, about 30 nA at tt,
into roughly 35 fF of Schmitt gates and XCA, so it took about 0.6 µs from N
falling through the input's threshold until the Schmitt trigger flipped
(scratch transients of the delay deck on commit cecfb04). Two changes were
tried on the cells of commit 293954f.

- Two pull-up units against an input twice as wide (w=0.6u l=4u) keep the
  threshold on N. The delay bench then gave 2.53 µs at tt and 1.94 µs at
  ff_hot, but the held rising sweep of the trip bench at tt fell back to a
  transient operating point at every point and ran past its 10 minute limit.
- Half-length Schmitt inputs gave 2.89 µs at ff_hot, against 3.20 µs with the
  first-cut restorer on the same cells.

The pull-up is now two units against the first-cut input, which raises the
threshold on N. In a scratch copy of the trip deck every sweep converged
without a fallback, and `signoff sim` of the trip bench on commit 9b9e15b gave
the figures in the table below against commit cecfb04.

.. table::

   ========= ============ ============ ============ ============
   Commit    Fall (mV)    Rise (mV)    Hyst. (mV)   Gain fall
   ========= ============ ============ ============ ============
   cecfb04   1002.7       1033.3       30.62        5.56 V/V
   9b9e15b   1009.9       1036.9       27.07        5.56 V/V
   ========= ============ ============ ============ ============

The falling trip moved up 7.2 mV and the hysteresis fell 3.5 mV, since N now
flips the restorer at a higher level (finding F1 of the design review). The
trim range covers the shift.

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
maximum step with reltol 1e-4, gear integration and trtol 1 ran, and the
benches used tran 10n.

With the four leaves extracted, a hold run at ff_hot (a copy of sample 1 on the
1 µs ramp from the clean-clone CI run of commit 9de3e13) took 257 s, of which the
two transients took 154 s and the held sweep 100 s, since its operating point
failed gmin and source stepping and fell back to a transient one. The same
deck with the KLU solver took 95 s and converged at once, and with a 50 ns
maximum step on the transients as well it took 37 s, with the same figures
within 0.002 % of VDD. The startup bench with KLU and a 50 ns maximum step
gave settled ramps at tt, ss_cold and ff_hot on both ramps (`signoff sim` on
commit cd0374f). With KLU the
first held search still stopped at the fold of the Schmitt inverter in the
function bench at tt ("timestep too small" in a core npn at the held rising
sweep), which the default solver had passed in 123 s.

The search of note 4.3 has no fold in its held sweep, but with KLU its servo
sweep at ss_cold, code 8 of trim_range, fell back to a transient operating
point at 26 points and left its path, while the default solver ran codes 8
to 10 without a fallback (scratch copies of the deck on commit 8cc0c12). KLU
is therefore set in the control block of the hold and function benches just
before their transients, and in the startup bench, and the DC sweeps keep the
default solver. The hold run at ff_hot then took 39 s.

4.3 Trip search
---------------

A fresh operating point of the macro costs about 1.1 s of dynamic gmin stepping,
and near the trip it can fail outright or land in either state. Every trip is
therefore taken from DC sweeps in which each point starts from the last. The
search lives in benches/trip.inc and runs three sweeps for each code and edge.

The first sweep brackets the trip on the whole macro. It steps the supply by
2 mV from the end of the range where only one state exists (1.12 V or the
corner supply for a falling trip, 0.9 V for a rising one), and the bracket is
the supply at which NRST crosses half of VDD.

The second sweep holds B, the output of the Schmitt inverter, through 10 Ω.
RST, NRST and the hysteresis switch follow B, and the Schmitt's own feedback
pair is gated by B, so no loop of the held macro regenerates and N and A move
smoothly with the supply. The sweep first runs with B on its pre-trip rail, in
5 mV steps to 4 mV short of the bracket. B is then moved a distance D off its
rail, from 1 mV to 0.32 V in steps of 1/20 decade, while a servo on the supply
drives the current in the hold to zero. Every point of this part is a supply at which the free
macro would rest with B at that level. Where the pre-trip state ends, this
curve turns, so the falling trip is its lowest supply while NRST is still high
and the rising trip its highest supply while NRST is still low. The servo's
gain rises from zero over 28 steps, so the supply settles from its set point
without a jump, and it can move the supply at most 50 mV.

The third sweep holds B on its pre-trip rail again and runs in 5 mV steps to
2 mV short of the fine trip and in 0.25 mV steps to 0.25 mV short of it. The
node gain is the slope of N between 1.5 mV and 0.5 mV before the trip.

The curve is flat near its turning point. At tt the falling trip moves by
0.04 mV while D runs from 10 mV to 100 mV, so the lowest point of the grid
lies within a few µV of the turning point. The deck passes each trip on with
six significant digits (10 µV).

The bench fails and reports no figure in any of the following cases:

- a point of any sweep is off its path, that is, its step count differs from
  its index, or the set point runs backwards or by more than the grid step,
- the best point of the curve is at an end of the curve, is not in the
  pre-trip state or not balanced (more than 1 nA left in the hold), or a
  neighbour lies more than 0.1 mV from it,
- the fine trip lies more than 2 mV from the coarse bracket,
- N is not found at both points of the gain.

The include is tested on a behavioural stand-in (tests/cases/trip_standin.spice)
whose B regenerates through RST as the macro's does, with trips known to a few
µV (tests/test_trip.py).

The table below gives the trip bench with this search (`signoff sim` on commit
705bb03, first-cut cells, the four drawn leaves extracted) against the search
of note 4.4 on commit cecfb04, with the wall time of each run on a host shared
with other jobs.

.. table::

   ========= ========= ========= =========== ========== ========== ==========
   Corner    Search    Fall (mV) Rise (mV)   Hyst. (mV) Gain (V/V) Time (s)
   ========= ========= ========= =========== ========== ========== ==========
   tt        RST held  1002.80   1033.47     30.67      5.32       28.7
   tt        B held    1002.83   1033.45     30.62      5.32       36.9
   ff_hot    RST held  986.894   1056.86     69.97      0.744      26.6
   ff_hot    B held    986.921   1056.86     69.94      0.745      40.0
   ss_cold   RST held  none      none        none       none       12.6
   ss_cold   B held    none      none        none       none       15.0
   ========= ========= ========= =========== ========== ========== ==========

At ss_cold the first-cut keeper holds reset up to 1.14 V, so the coarse sweep
finds no bracket (note 3.4).

With five mismatch samples at tt (`--samples 5`) the run took 165 s with this
search (commit 5f7b887, the same search before its control block was
shortened) and 841 s with the search of note 4.4. The table below compares the
samples.

.. table::

   ====== ========== ========== ========== ========== ========== ==========
   Sample Rise, RST  Rise, B    Hyst., RST Hyst., B   Gain, RST  Gain, B
          held (mV)  held (mV)  held (mV)  held (mV)  held (V/V) held (V/V)
   ====== ========== ========== ========== ========== ========== ==========
   1      1018.62    1018.04    30.12      29.55      -221       5.40
   2      1043.32    1042.51    31.97      31.15      -262       5.25
   3      1040.22    1040.20    31.57      31.53      5.31       5.32
   4      1027.52    1027.52    30.27      30.27      5.34       5.35
   5      none       1029.96    none       30.56      none       5.34
   ====== ========== ========== ========== ========== ========== ==========

With RST held, sample 5 reached the 10-minute limit, and in samples 1 and 2 the
rising trip lay 0.58 and 0.81 mV above the turning point and the gain of N was
read across the Schmitt's flip.

4.4 Earlier searches
--------------------

The first cut swept a seven-knot piecewise supply path with a 4 mV bracket and
a 0.05 mV pass through the whole macro's fold. The fine pass stalled at the fold
for minutes, so only trim_range kept it and every other trip sat on a 4 mV grid.
In one trip run at tt, samples 14, 23 and 89 gave 103 to 124 mV of hysteresis,
because a knot of zero length put one point of the path at 1.2 V and the rising
trip was read as the mean of 1.2 V and 1.018 V.

The second search crossed the bracket in 0.05 mV steps with RST held by the
bench in its pre-trip state and read the flip as the current that the buffer
drove against the hold. Holding RST removed the fold through the leg, but the
Schmitt inverter kept its own feedback (XSP3 and XSN3, gated by B), so the held
sweep still met a fold where B flipped. The solver fell back to source
stepping at that fold and recorded points with the path at its start, and up
to three such points were patched over. In the clean-clone CI run of commit
9de3e13, 22 of the 100 trip samples at tt reached the 10-minute limit of the
trip bench in these sweeps, and the CI run took 62 minutes.

Three further faults were met while the RST hold was written, and the present
search keeps their fixes.

- Holding RST also holds NRST, which is driven from RST, so NRST never moved.
  The present search reads its result from the servo, not from NRST.
- A held sweep that started from a fresh operating point 5 mV below the rising
  trip landed with N at 0.68 V and the buffer released, and jumped to reset at
  the next point. The held sweep starts at the same end as the coarse one.
- The behavioural supply repeated the knot point once, because its min and max
  terms have no slope at the knot, and ngspice accepted the first Newton step.
  The path check allows a repeated point but no step backwards or longer than
  the grid step.

In sample 1 of the clean-clone CI run of commit 303e04f the coarse sweep saw
NRST rise at 0.962 V on the way up, below that sample's falling trip of
991.45 mV, as the first-cut keeper let go, and no rising trip was found inside
that bracket. Such a sample still fails the present search, because its
turning point lies outside the bracket. The keeper of note 3.4 replaces that
keeper.

4.5 Faults met with the held B
------------------------------

- With D starting at 0.1 mV, the falling trip at ff_hot found no balance. At
  85 C about 10 nA leaks from B with B on its rail, more than the pull-up
  delivers across 0.1 mV, so the servo drove the supply to 1.42 V and then
  below zero. The solver fell back to source stepping and a transient operating
  point, and the run failed after 440 s. D now starts at 1 mV, and the servo
  can move the supply at most 50 mV, so a missing balance leaves current in
  the hold and the point is refused.
- With D running up to 0.8 V, the rising sweep at tt crossed the switching
  level of RST near 0.44 V, where the balanced supply jumps by the hysteresis,
  and the transient operating point failed with "timestep too small". D now
  stops at 0.32 V. At tt the turning points lie at about 30 mV (falling) and
  60 mV (rising).
- The step count to the bracket was rounded to the nearest integer, which gave
  steps of 5.04 mV, and the path check refused them on the stand-in. The
  counts now round up.
- At ss_cold, on the cells of commit 25be864, the coarse rising sweep from a
  fresh operating point at 0.90 V stopped at its second point with "timestep
  too small" in the npn array, and the hold bench's at 0.92 V. A copy of the
  trip deck whose sweeps end at 0.92 V gave a falling trip of 998.6 mV and a
  rising trip of 1019.5 mV there. The coarse sweeps now end at 0.92 V, which
  lies 14 mV below the lowest falling trip of trim_range (code 0 at ff_hot).
- With the keeper of note 3.4 HOLD is no longer asserted at 0.92 V, and in 12
  of the 100 trip samples at tt of the clean-clone CI run of commit dd154ba the
  fresh operating point at the start of the coarse rising sweep landed with
  NRST released, below the falling trip (sample 17: falling trip 967 mV, NRST
  falling at 958 mV on the way up), so the bench found no bracket. A .nodeset
  of NRST at VSS in place of VDD gave the same point in a copy of the sample 17
  deck. A path that runs down from the top to 0.92 V and back up, so that the
  rising sweep starts from the reset state that the falling sweep leaves, met
  the whole macro's fold on the way down, where the solver recorded points off
  the path and the bench refused them. This item is open.
- The held sweep first ran on to 2 mV past the bracket, and the node gain was
  read on it. In trim_range at tt, code 11, three points just past the trip
  failed Newton where the Schmitt's drive into the hold swings, and source
  stepping left N at 0.02 V, another state of the held macro. The path check
  refused the run. The held path now stops 4 mV short of the bracket, and the
  gain is read on a third sweep that stops 0.25 mV short of the fine trip.

The trim bench failed at tt and 27 C with "ngspice failed on trimmed" in the
clean-clone CI run of commit 9de3e13. A `signoff sim` trim run at tt and 27 C
on commit cecfb04 repeated it. The search chose code 20 (1018.50 mV), and in
the trimmed deck the rising sweep with RST held met the Schmitt's fold: the
first pass read 1050.87 mV against a bracket of 1049.00 mV, with N at 0.021 V
0.5 mV before that point, and both passes on shifted grids failed in the
solver, so the include reported no trip and the deck exited with 1 after 365 s.
With the present search the same run gave code 20, a falling trip of
1018.50 mV and a rising trip of 1049.95 mV in 111 s (commit 705bb03).
On the same commit trim_range gave a span of 121.20 mV and steps from 3.873
to 3.93 mV at tt in 452 s, the hold bench on the 1 µs ramp gave 0.96 % with a
rising trip of 1033.45 mV, and the function bench gave ok = 1 at tt.

The trip_terms bench holds B high for its operating point at the trip. On the
extracted bor_coremos it stops, because Magic numbers the units (X1, X2 and so
on) while the deck reads them by their schematic names (XP2_1 and so on). With
`--schematic` it gave a trip of 1002.8 mV at tt with 0.006 mV left unnamed
(commit 705bb03). The deck must read the units by their nets before it can
run on the drawn leaf, and this item is open.

5 Open items
============

5.1 Detection delay
-------------------

The detection delay is set by the current with which N falls after the step.
Only about 80 nA separates the sink into N from the leg 50 mV below the trip
at tt, and the sink (c = 7, about 840 nA) moves 3 % per mV of NG, so any dip
of NG, any lag of PG behind VDD, and any current added into X or N stalls N.
Transients of the delay deck on the extraction of commit cecfb04 (4.17 µs at
tt, `signoff sim`) showed the following causes, each found by holding one
node with 1 µF or by taking one group of wire capacitors out of the netlist.

- PG lagged VDD by 4.2 mV at the end of the edge, against 0.9 mV on the
  schematic, because about 64 fF of the PG and PGA wiring ran to VSS and
  quiet nodes. Every mirror copy then carried about 5 % less for several µs,
  and the extraction loop lowered NG to match P3 (3.23 µs with PG tied to
  VDD by 100 pF).
- N coupled 15 fF to NG and 16 fF to Y, so its own fall pulled NG down
  (3.46 µs without those two capacitors).
- The conveyor's gate clamp fed the amplifier's output into X (note 1.13).
- The keeper's timer capacitor XCT pulls T to -0.19 V during the edge, which
  turns the three NG-gated timer sinks on hard, and their channel charge pulls
  NG down by about 10 mV for 1 to 2 µs.
- The restorer charges its output with one mirror unit, about 0.6 µs from N
  crossing its threshold to NRST.

With NG held the delay was 1.82 µs at tt. The changes for the first three and
the last cause are in notes 1.13, 3.5 and 6.16. A larger XCPG (twice the
area), 1 pF on Y, and a first-order filter between NG and the gates of the
sinks into N were tried in scratch runs and left out. The filter needs a time
constant near 10 µs, which the start-up cannot wait for, and the gate leakage
of the 28 sink units through a 5 MΩ filter resistor lowered their gate by
0.3 mV, about 4 mV of trip.

The table below gives the delay on the extracted leaves from `signoff sim` of
the delay bench on commit 9b9e15b. The earlier figures are from `signoff sim`
on commit cecfb04 at tt and from the clean-clone CI run of commit 9de3e13 at
ff_hot.

.. table::

   ========= ================ ================
   Corner    Before (µs)      9b9e15b (µs)
   ========= ================ ================
   tt        4.17             2.42
   ff_hot    4.30             1.66
   ========= ================ ================

At ss_cold the bench gave no value on the extracted leaves, because the
first-cut keeper asserted HOLD below 1.139 V there. With the keeper of note
3.4, whose timer capacitor goes to VSS and no longer pulls T below VSS, the
delay bench gave 1.68 µs at tt, 1.07 µs at ff_hot and 3.73 µs at ss_cold on
the extracted leaves (`signoff sim` on commit 25be864 at tt and ff_hot and on
commit 7bc98ce at ss_cold). At ss_cold N stood at 0.46 V 1 µs after the step,
at 0.33 V 3 µs after it and at 0.09 V 8 µs after it, so N slews about
0.06 V/µs there and the restorer flips 3.7 µs after the step. This item is
open at ss_cold.

5.2 Low level of N near the trip
--------------------------------

On the slow ramp at ff_hot, N sat at 0.16 to 0.2 V below the trip rather than at
VSS, and rose gradually from 0.2 to 0.43 V through the trip with no sharp edge.
N high near the trip is 0.3 to 0.45 V at that corner, so the switching level of
the restorer cannot sit safely between the two. This item is open.

5.3 Runs without a value in the CI run
--------------------------------------

In the clean-clone CI run of commit 9de3e13, 22 of the 100 trip samples at tt
reached the 10-minute limit of the trip bench in the sweeps held on RST at the
fold of the Schmitt inverter, and the trim bench failed at tt and 27 C for the
same fold (note 4.5). With the search of note 4.3 the clean-clone CI run of
commit 66447ce took 2342 s in all and gave trips in 88 of the 100 samples at
tt (a sigma of 13.81 mV over them) and values in 8 of the 9 trim runs. The 12
samples without a trip and every run at ss_cold of the trip, function and
hold benches stopped in the rising sweeps (note 4.5). The clean-clone CI run
of commit dd154ba was stopped after 45 minutes, when the hold bench's runs
at ss_cold had taken up to 20 minutes each, so the bench's limit is now 3
minutes. This item is open.

5.4 Untrimmed trip spread
-------------------------

The clean-clone CI run of commit fb96169 gave a falling-trip sigma of
15.30 mV over 96 samples at tt, against the limit of 15 mV. Six samples of
the trip_terms bench at tt (`signoff sim` with --schematic on commit cecfb04)
split each sample's trip into its terms, whose spreads over the samples were
as given in the table below.

.. table::

   ================ ============
   Term             Sigma (mV)
   ================ ============
   Core offset      7.14
   Extraction       6.67
   dVBE             5.82
   Sink             3.69
   Ratio            1.73
   Conveyor         1.27
   Mirror           0.53
   ================ ============

The core amplifier's inputs (w=4u l=40u) and its loads (w=20u l=4u, in weak
inversion) give about 0.44 mV and 0.52 mV of input offset. An attempt on
commit 8c5d034 (not merged) gave the core amplifier's inputs w=6u l=60u and
its loads w=40u l=8u. The loop bench on the schematic then gave 21.3° at
ss_cold and 1.32 V for the core loop, since the load gates put about 4.5 pF on
the amplifier's internal node, and a larger XCPG with a 48 µm Miller capacitor
brought only tt and ff_hot back above 45°. The extraction amplifier at four
times its gate area, with the core amplifier unchanged, kept both loops above
46.9° but moved the extraction term of the six samples by at most 2 mV, so
that term comes mostly from the copies and resistors around Y rather than
from the amplifier's offset. This item is open. The core amplifier needs a
load that matches without a slow internal node.

5.5 Loop gain at ss_cold and 1.0 V
----------------------------------

The loop bench at ss_cold and 1.0 V with the keeper of note 3.4 fell back to a
transient operating point for each of its five analyses, and one landed on the
core that runs on its resistors (A at 0.12 V). The bench now gives a running
core as the first guess of its operating point, and the operating point then
held A at 0.641 V. With it the post-processing found both loop gains below one
at 1 Hz (`signoff sim` on commit 7bc98ce). At that corner 1.0 V lies 1 mV above
the falling trip, where the core amplifier runs out of headroom. At 1.32 V the
same run gave 57.5° for the core loop and 46.4° for the extraction loop. This
item is open.

6 Layout
========

The npn pair, the resistor array, the core MOS leaf and the trim leaf are
drawn by the KLayout scripts in layout/, and `make layout` writes their GDS to
build/gds/. Each leaf has its own sign-off configuration (signoff/bor_npn.toml,
signoff/bor_res.toml, signoff/bor_coremos.toml and signoff/bor_trim.toml),
which runs the kit's DRC deck, the LVS match, the extraction and one row on the
extracted netlist at tt, ss_cold and ff_hot. The kit's deck runs the rules on
the space beside a wide metal line (M1.e, M1.f, Mn.e and Mn.f) with KLayout's
default shielding, under which the wide line's own edge hides that space, so
they missed all 578 M1.e places of note 6.17. tools/widespace.py runs those
four rules with the kit's values and with shielding off, on every leaf, in
`make test`. The runs in this section are on the layout unless the schematic is
named. The leaves measure as follows in `signoff run` of each configuration, in
the clean-clone CI run of commit 9de3e13. bor_npn has changed since only in
its Metal1 base-collector bars, which leaves its size, devices and own row as
they were. The DRC column is the kit's deck and tools/widespace.py on the
current layout, from `signoff run` of each configuration and `make widespace`
in the clean-clone CI run of commit 8699ffd.

.. table::

   =========== ================= ============ ======= ====================== ===========================
   Leaf        Size (µm)         Area (µm²)   DRC     LVS                    Own row, worst corner
   =========== ================= ============ ======= ====================== ===========================
   bor_npn     116.40 × 126.26   14697        clean   225 devices, 3 ports   area ratio 8.000
   bor_res     518.56 × 46.98    24362        clean   265 devices, 7 ports   R_L/R1 1.3750
   bor_trim    116.85 × 28.00    3272         clean   42 devices, 9 ports    step error 1.35 % (ff_hot)
   bor_coremos 668.88 × 72.22    48307        clean   120 devices, 11 ports  P2/PJ 2.6675 (ff_hot)
   =========== ================= ============ ======= ====================== ===========================

The npn array is 17 × 17 of the kit's fixed npn13G2 cell, placed at its pSD
outline (6.70 µm × 7.11 µm) so that neighbours abut. The inner 15 × 15 form
3 × 3 units of 5 × 5, with Q1 in the centre unit and the outer ring of 64
dummies with every terminal on VSS. The kit cell's substrate ring has no
contacts, so each ring is contacted and tied to VSS. Base and collector are
joined on Metal1 bars 0.355 µm wide that stand 0.22 µm from the 0.70 µm emitter
Metal1 over its 1.55 µm length, the M1.e space. Emitters and rings go to
VSS on Metal2 row strips, and each device reaches its collector track (A or QB)
on Metal3 through stacked vias. The extraction holds all 289 devices, and the
LVS match drops the 64 shorted dummies. Extracted wiring adds 91 fF to A and
468 fF to QB. The planted layout fault of signoff/bor_npn.toml
(tests/faults/npn_unit_on_a.patch) puts the Q2 unit above Q1 on the A track,
which the LVS match refuses.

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

The core MOS leaf places the kit's sg13_lv_nmos, sg13_lv_pmos and rhigh PCells
in one row of columns, each with a well or substrate tie at both ends. The
script reads the nets and sizes from cells/bor_coremos.spice, and the table at
its top names the devices of each column and the unit prefixes of each matched
array, so a changed schematic needs an edit of that table only. The script stops
if a device of the schematic is left out or placed twice. The matched arrays
are listed in the table below.

.. table::

   ========== ========================== ============ ==========================
   Array      Units                      Grid         Gate net
   ========== ========================== ============ ==========================
   Mirror     P1 8, P2 8, P3 8, PJ 3     3 × 9        PG
   Sinks      XMS 4, XMN 28              4 × 8        NG
   Tails      XTB 2, XT1 5, XT2 4, XT3 8 3 × 7        TB
   ========== ========================== ============ ==========================

Each array's order along the grid is its own reverse, so the grid's point
reflection maps every group onto itself and every centroid lies at the grid
centre. The odd group (PJ, XT1) takes the centre unit, and every column has a
dummy at both ends with all its terminals on the body net. Drain and gate stubs
run on Metal1 to Metal2 tracks in the gap to the right of a column, and source
and tie stubs to the gap on its left. A gap keeps the tracks of its two columns
apart, so stubs from the two sides never meet. The tracks rise to one Metal3
bus per net above the columns, and the zero resistor (RZ) lies along the top
with its heads dropped onto the NZ and NG buses. LVS matches 125 devices after
the dummies are dropped. The extracted netlist keeps every unit as its own
instance (tools/extracted.py --units), since units joined into one instance
share one mismatch draw, and it ties the body of RZ through 1 Gohm as in note
6.8. The own row holds the P2 to PJ current ratio within 0.5 % of the drawn
8/3, with the drains held at the diode's voltage. The same bench prints the XMN
to XMS ratio, 6.978 to 7.000 over the corners.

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

.. figure:: layout_bor_coremos.png

   bor_coremos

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
back to a transient one. With the search held on RST (note 4.4) the trip bench gave
1002.7 mV and 1033.3 mV at tt on the extracted bor_npn, bor_res and bor_trim,
the same as on their schematics, in 35 s against 11 s (`signoff sim` at tt).
The delay bench gave 2.46 µs at tt on the extracted leaves, against 2.23 µs on
the schematic, with 468 fF of wiring on QB.

6.11 Latch-up tie distance in the core MOS leaf
-----------------------------------------------

The first DRC run of bor_coremos reported LU.a (P+ Activ in an n-well within
20 µm of an n-well tie) 13 times, at the upper devices of the PMOS columns,
which then had a tie at the bottom only. Every column now has a tie at both
ends. A column of both w=20u loads (XL1D and XL1O) still broke the rule in its
middle, so each of them has a column of its own.

6.12 Sink leakage in the mirror bench
-------------------------------------

The first run of the mirror_ratio bench gave a P2 to PJ ratio of 2.6942 on the
schematic at tt, 1 % above 8/3. P2 delivered the diode's 240.0 nA, but 0.9 nA
of the PJ current flowed into the 28 XMN units, which were off with NG at VSS
and 0.5 V on their drains. The bench now holds NG at -0.3 V while it measures
the mirror, which gave 2.6658 at tt, 2.6665 at ss_cold and 2.6624 at ff_hot on
the schematic.

6.13 Wire loads of the core MOS leaf
------------------------------------

The first cut of bor_coremos ran every net to one Metal3 bus at a pitch of
0.6 µm across a 511 µm row, with a poly head across the full width of every
gate. The extraction put 200 to 240 fF on A, B, Y, N, PG and NG, against the
10 to 20 fF of the estimated loads it replaced, and 21 fF between NGA and D2T,
the output and mirror node of the extraction amplifier. The loop bench then
gave a phase margin of the extraction loop of 41.4° at ss_cold and 1.32 V,
against 45.6° with the estimated loads (`signoff sim` at ss_cold on commit
31a2637). The following changes were made:

- the gate heads are 1 µm pads at the right end of each gate, which removed
  4 fF of poly per sink unit from NG,
- the amplifiers sit beside their loads and tails, and the mirror beside the
  sinks, so the local nets have short buses,
- tracks are 0.9 µm and buses 1.2 µm apart,
- the buses of Y, N and X lie lowest in the bus field, so their tracks stay
  short, and the zero resistor is centred over the NG and NZ tracks.

The extraction now gives 105 fF on Y, 65 fF on N, 12 fF on X, 155 fF on NG and
177 fF on PG. Of NG's load, 129 fF is to VSS, most of it the poly end caps of
the 34 sink gates (w=0.5u l=20u), which no placement removes. The phase
margin is 44.7° at ss_cold and 1.32 V (`signoff sim` of the loop bench at
ss_cold on commit e35dae5), below the 45° of the stability rows, which are
listed as pending. At 1.32 V the same layout gives 46.6° at tt and 50.6° at
ff_hot. Runs with the loads of single nets
removed from the netlist of commit b4d5a9e gave 46.2° without those of NG and
NGA and 44.2° without those of Y, and 45.3° without those of D2T once the
resistor was centred. The margin is therefore set mainly by the gate end caps
on NG, and in part by 10.6 fF between NGA and D2T, where the two tracks and
buses run side by side. A VSS track beside every NGA track halved that
coupling, but with it the loop bench at ss_cold and 1.32 V ran past its
5 minute limit twice, so it was taken out again. The sink units and the
compensation belong to the cell, not to the layout, and are left as they are.

The trip bench at tt gave 1002.8 mV and 1033.4 mV with the extracted
bor_coremos, the values of the schematic (`signoff sim` at tt on commit
e35dae5). On the first cut its held rising sweep did not cross inside the
bracket, and that cut was not run again.

6.14 Dummies in the simulated netlists
-------------------------------------

The extracted bor_npn holds its 64 dummies, each an npn13G2 with every
terminal on VSS, and ngspice evaluates each HICUM instance at every iteration.
The trip bench at tt took 72 s with them and 47 s without them (`signoff sim`
at tt on commit 04b10d5, with the trip search of note 4.4). tools/extracted.py
now leaves out every device whose terminals are all on one net, the four
resistor dummies of bor_res, the two of bor_trim and the MOS dummies of
bor_coremos too. Such a device carries
no current, and the LVS match drops it as well. Note that the held rising
sweep at tt then met a point where source stepping failed, and gave
1034.47 mV with a gain of N of -0.81 V/V against 1033.3 mV before, so the
first-cut node leaves that sweep sensitive to the solver's path (note 4.4).

6.15 Start-up kick in the core MOS leaf
---------------------------------------

The buffered start-up of note 1.10 adds the inverters XDI and XDK and the four
kick units XSI_1 to XSI_4 (w=0.15u l=50u) to the leaf. The inverter NMOS are
placed in the start-up column beside the sinks, and the inverter PMOS above XCD
in the pull-up column. A first placement put the kick units in the start-up
column as well. It passed DRC and LVS, but the column took the 50 µm width of
the kick gates, and the NG track on its right moved out with it. The extraction
of `make layout` on that placement gave 168.7 fF on NG and 112.9 fF on Y,
against 155.4 fF and 105.0 fF on the layout of commit e35dae5. The kick now
has a column of its own to the right of the start-up column, which gives
158.8 fF on NG and 105.0 fF on Y for 1719 µm² more area (extraction of
`make layout` on commit bea8d97). The loop bench then gave a phase margin of
44.56° at ss_cold and 1.32 V (`signoff sim` at ss_cold on commit bea8d97),
against 44.70° on commit e35dae5, so the stability rows stay pending.

6.16 Decision node wiring in the core MOS leaf
---------------------------------------------

The detection delay doubled from the schematic to the extracted leaf (note
5.1). The extraction of commit cecfb04 put 15 fF between N and NG, where N's
tracks ran beside the NG tracks of the sink columns, 16 fF between N and Y,
whose buses lay side by side over 190 µm, and about 64 fF of the PG and PGA
wiring on VSS and quiet nodes, most of it the 507 µm PGA bus that ran out to
the kick. The following changes were made.

- The conveyor columns sit between the PG mirror and the sinks, so N spans
  one block instead of 330 µm, and the kick sits beside the core amplifier,
  so PGA spans 106 µm.
- In every gap the tracks are ranked (PG, then VDD, then N and X, then the
  rest, then Y, then NG), and a free pitch separates N from Y, NG and NZ,
  and Y from VDD.
- The buses from the bottom are N, X, VSS, Y, B, A, T1, D1, VDD, PG and PGA,
  so N lies beside X only, Y lies between VSS and B, and PG between VDD and
  PGA, with D1, the amplifier's own mirror node, above PGA.
- A Metal1 strip on VDD lies under the PG and PGA buses, tied to the VDD
  tracks that cross it.

The extraction of commit 293954f gives 49 fF on N (72 fF before), 7 fF from N
to NG, none from N to Y, and 10 fF from PG to VSS. NG keeps its 159 fF. The
leaf is 48636 µm² and passed `signoff run` of its configuration (DRC, LVS of
125 devices, P2/PJ ratio 2.6675 at ff_hot).

6.17 Metal1 space beside the npn emitter
----------------------------------------

A KLayout DRC run on a clean checkout of commit d8981d6 reported M1.e (0.22 µm
beside a Metal1 line wider than 0.3 µm over a run of more than 1.0 µm) at 578
places in bor_npn, and tools/widespace.py gives the same 578 on that layout.
The cause: the base-collector bars started 0.55 µm from the device centre, so
they stood 0.20 µm from the kit cell's 0.70 µm emitter Metal1 over its 1.55 µm
length, on both sides of all 289 devices. The kit's deck in `signoff run`
reported none, because it runs the wide-line rules shielded (section 6). The
fix: the bars start at 0.57 µm and are 0.355 µm wide, still reaching the end
of the base bar. `signoff run` of signoff/bor_npn.toml and tools/widespace.py
pass on the new layout in the clean-clone CI run of commit 8699ffd.

7 Repairs not yet in the cells
==============================

Three attempts at the decision node were designed against
the first-cut cells and simulated, but are not in the cells of this release,
because each broke benches that run today. Their figures are from `signoff sim` runs and
scratch decks on the schematic. The cells of the second and third attempts
are kept in the history as commits 8ecd22a and ae06e86, which the history of
this release joins without taking their changes.

7.1 Cascoded decision node, first attempt
-----------------------------------------

The gain of N is capped by the sink, because the kit's NMOS has a gm/gds of only
25 to 65 at any length, and the 28 sink units put 217 nS on N against the leg's
1.47 µS. The conveyor amplifier's own gain of about 48 caps it too. The attempt
cascoded the sink into N and the sink at Y from one bias, cascoded the inputs of
the conveyor amplifier, removed the conveyor gate clamp, and referenced the
restorer to the sink drain, so that it switches inside the window where N has
gain.

In held sweeps of scratch decks built from the leaves (HOLD tied low), the gain
at the falling and rising trips was 140 and 123 V/V at tt and 83 and 64 V/V at
ff_hot, against 5.3 V/V in the same deck on the first cut, with X within 3 mV
of A. The restorer's own hysteresis fell to about 0.3 mV of supply. Cascoding
the sink at Y removed about 7 % of channel-length modulation between the two
sinks, which moved the code-16 trip from 1003 to 1045 mV at tt.

Three faults stopped it from going in. No operating point was found at -40 C,
the delay bench at tt failed its operating point with "timestep too small", and
the extraction loop had 43.7° of phase margin at tt and 1.0 V. The trip still
moved +19.5 mV from 27 to 85 C at tt, and the split of its terms against
temperature was not made.

7.2 Cascoded decision node, second attempt
------------------------------------------

The gain of N against VDD is about 1/(1/A + G_N·R_L), where A is the gain of
the conveyor amplifier and G_N the conductance that the sink and the PMOS copy
put on N. A single-stage conveyor of gain 50 caps it near 5, so the second
attempt (commit 8ecd22a) changed the node as follows.

- The sink into N (29 units) drains into a node MN, and seven NMOS cascodes
  (w=10u l=6u) carry its current from N. Their gate VCN is a follower from X,
  so VCN falls with VBE at ff and 85 C, where X leaves N the least room. A
  diode bias (one mirror unit into an NMOS of w=0.15u l=40u) left N no range at
  ff_hot in which cascode and conveyor were both saturated.
- The sink at Y stays uncascoded, because with it cascoded from VCN the
  operating point at 1.12 V and tt failed gmin and source stepping.
- The conveyor amplifier has a second stage (a PMOS driver on G3, a 90 nA load
  and a 50 fF MIM Miller capacitor), so X moves about 0.1 mV while N crosses
  its range. The conveyor is w=2u l=2u and the gate clamp XGC is removed.
- The restorer input is w=0.3u l=40u, with two long PMOS in series as its
  NRST-gated pull-up.

The trip bench on these cells (`signoff sim` on the schematic, first-cut
keeper) gave the figures in the table below.

.. table::

   ========= =========== =========== ============ ============ ============
   Corner    Fall (mV)   Rise (mV)   Hyst. (mV)   Gain fall    Gain rise
   ========= =========== =========== ============ ============ ============
   tt        1011.9      none        none         104 V/V      none
   ff_hot    1057.8      1081.3      23.42        81.0 V/V     50.9 V/V
   ss_cold   none        none        none         none         none
   ========= =========== =========== ============ ============ ============

Four faults stopped it from going in.

- At tt the held rising sweep flipped at 1033.0 mV, but the whole macro's
  coarse sweep from 0.9 V put its bracket at 1047 mV, so the bench refused the
  trip. A scratch sweep from 1.0 V released NRST at 1.030 V, so the coarse
  sweep from 0.9 V loses its way at the fold through the leg when the node has
  a gain near 100.
- The operating point of the macro at 1.2 V and tt converged only with
  rshunt=1e12, which only the trip bench sets, and the delay bench failed its
  operating point. The node that needs the shunt was not found.
- A copy of the delay deck with the shunt gave 3.29 µs at tt. Above the trip
  the second stage saturates with G3 at VDD, and after the step the first-stage
  output recovers at about 0.2 V/µs while X falls 60 mV below A. The output
  swing of the first stage must be bounded above the trip.
- At ff_hot the range of N with 50 V/V or more is only 0.31 to 0.40 V, and the
  gain reading 0.5 to 1.5 mV of supply from the trip puts N 50 to 150 mV from
  the restorer's threshold, so a node of gain 100 reads low there.

The loop bench at tt and 1.0 V gave 67.7° for the core loop and 48.6° for the
extraction loop. The ss_cold corner was not reached, since the first-cut keeper
holds reset there up to 1.14 V.

7.3 Cascoded decision node, third attempt
-----------------------------------------

The third attempt (commit ae06e86) started from the cells of the second and
looked first for the node that its operating point needed rshunt for, since
the delay bench at tt still failed its operating point with "timestep too
small". Scratch operating points of the delay bench's circuit at 1.2 V and tt,
without rshunt, each placed 1 Tohm to VSS on one group of nodes. A shunt on
the eight nodes of the cascoded node and the conveyor (MN, VCN, O3, G3, D3, T3,
N and X) did not help, and neither did one on the buffer, keeper, hysteresis
and trim taps with the main core nodes. A shunt on the 40 segment nodes at
the Y end of R2C, the 4.2 Mohm chain from Y to VSS, was enough, and the point
then converged in dynamic gmin stepping. Every converged run gave the same
solution (N at 0.673 V, X at 0.683 V, G3 at 1.199 V), at which every node of
the new circuit has a DC path. In a failed run the rhigh model warned about
18500 times that a segment voltage exceeded its vmax, 14566 of them on those
40 segments. The solver's iterates drive that chain out of the model's range
during the gmin homotopy, so the fault lies in the convergence of the R2C
chain rather than at a node held only by off devices. The first cut's gate
clamp XGC, put back in a scratch copy, did not make the point converge
without the shunt.

No circuit change was found for it in this attempt, so the bounded swing of the
conveyor's first stage and the trip bench were not run, and the node repair
stays open with the figures of note 7.2.

8 Mirror decision node
======================

The decision node of this release is the mirror node of the artbrownout
architecture, section 1. XMC (two units of w=2u l=30u) carries the whole leg
from X to VSS under the conveyor amplifier, XMK (one unit) copies half of it
into the PMOS diode PL, and PN sources that half into N. XMN (five units of
w=0.6u l=100u) sinks 5/3 of the extracted PTAT current from N, so c/k is 10/3.
PN, XMN, XMS and the leg pair are cascoded, and the restorer's input has its
source on RS, a replica of the cascoded sink's drain, with a clamp on N's
released level. The leg is 1.22 MΩ at code 16 (19 body segments of rhigh
w=1u l=38u), and I_L at the trip is about 0.39 µA at tt.

8.1 Conveyor output range
-------------------------

With a five-transistor conveyor amplifier, G3 reached the end of the
amplifier's output range at every XMC size tried in held DC sweeps of scratch
decks on the schematic. At a W/L of 0.067 X sat 10 mV below A at tt, at 0.024
it sat 3.3 mV below A at ss_cold, and at 0.017 with 80 µm inputs the tail fell
into triode at ff_hot (T3 at 0.05 V) with X 13 mV above A. Earlier, XMC at
w=0.8u l=75u under its cascode left X 82 mV above A at ff_hot and 1.2 V. The
conveyor amplifier is now a symmetric OTA with a 1:2 output and a 120 nA tail,
and XMC is w=2u l=30u, which holds X at V_A at every corner (commit 3b0d5e1).

8.2 Conveyor loop
-----------------

The conveyor loop had a phase margin of -72.8° uncompensated and 16.6° with a
16u × 16u Miller capacitor from X to G3, in a scratch copy of the loop bench
that opened G3. A 24u × 24u PMOS in accumulation with the zero resistor XRZ3,
and a decoupled VCN, gave 55.7° at tt and 1.0 V (commit 808dd75). The loop
bench now opens the conveyor loop at G3A and G3.

8.3 Extraction loop with the cascoded sink
------------------------------------------

Cascoding the sink at Y added a pole, and the extraction loop fell to 40.2° at
tt and 33.6° at ss_cold in a scratch copy of the loop bench on the schematic
(the runs between commits 2957846 and a37df4c, which also gave the figures
below). A larger Miller capacitor gained 1°. A longer zero
resistor XRZ gave 45.2° at 340 µm, 49.2° at 500 µm and 53.9° at 700 µm, but at
700 µm the operating point of the delay bench failed at tt, so XRZ is 500 µm
(commit a37df4c).

8.4 Released level of N
-----------------------

The delay at tt was 2.04 µs with N released at 0.80 V on the schematic. A
smaller restorer input (w=2u l=1u) and a wider clamp (w=1u l=2u) brought it to
1.66 µs (`signoff sim` of the delay bench on the schematic, commit a37df4c),
at the cost of node gain at tt (129 to 89 V/V in held sweeps).

8.5 Core amplifier offset
-------------------------

With the first cut's core amplifier loads (w=20u l=4u at 75 nA against PG
units of w=1u l=20u at 30 nA), B sat 2.5 mV below A at tt and the split of the
trip bench's terms (trip_terms, commit 9ffc0be) gave -22.5 mV of trip at tt,
-16.5 mV at ss_cold and -30.8 mV at ff_hot from that offset. The code-16
falling trip was then 997.0 mV at tt in a held sweep, and it moved +8 mV to
-40 C and -7 mV to 85 C. The loads are now two PG units a side at the PG
units' own current (tail of four TB units, 120 nA), and the inputs are 340 µm²
(w=4u l=85u). The trip bench on the extracted leaves (commit 90663da) then
gave a falling trip of 1017.6 mV at tt and 27 C, 1015.3 mV at 85 C, 1022.0 mV
at ss_cold and 1007.5 mV at ff_hot. That change stopped the iq bench's
power-up in the solver (note 8.8), and the cells now keep the first cut's
inputs and tail with loads of w=2.5u l=20u at the same density (commit
498176a). With them the clean-clone CI run of commit 5d8811d gave a code-16
falling trip of 1019.95 mV at tt and 27 C and 1018.02 mV at 85 C.

8.6 Core headroom at 0.90 V
---------------------------

The five-transistor core amplifier cannot hold the core at 0.90 V at ss and
-40 C. A PG unit needs a VSG near 0.6 V there, so PGA sits near 0.3 V while the
tail node sits at V_A less the inputs' VGS, about 0.35 V. The loop bench at
ss_cold and 0.90 V gave a core loop gain of 20.4 dB at the lowest frequency on
the schematic of commit 90663da, against the 40 dB of the core_gain row.

Three arrangements were tried in scratch decks of the macro without its output
chain. The first (the first cut's amplifier) gave no loop gain at ss_cold and
1.0 V. The second shifted the loads and the output down by NMOS source
followers (XF1, XF2 on TB units) with a MIM capacitor on the first stage's
output. From a settled operating point it gave 39.7 dB at ss_cold and 0.90 V,
46.8° of core margin there and B - A under 0.15 mV at every corner tried, but
its plain operating point failed at tt and 1.32 V and at ss_cold and 1.32 V,
and landed on a wrong core at ss_cold and 1.0 V, so the loop and startup
benches gave no value (commit d941af1). A MOS capacitor in place of the MIM one
leaked about 5 nA at 0.6 V of gate voltage and moved B - A to 87 mV. The third
(the followers' sinks on NG instead of TB) failed its operating point in the
same way. The row stays open with the figure above.

8.7 Trip method
---------------

A held sweep with only B held still stopped in the solver where the
restorer's output swings, on the cascoded node at tt (2 mV coarse step at
0.994 V), and a fresh point at 1.016 V with B low failed. The trip bench now
holds the restorer output A at VDD/2 through 100 kΩ as well as B on its rail,
so that nothing after N has gain left in the held macro. The trip is where A
passes VDD/2 in a 0.05 mV sweep, which is where the current that holds A
changes sign. On the stand-in, the choice of level moves the trip by under
0.05 mV at a node gain of 50 V/V (tests/test_trip.py).

The bracket, a transient of the free macro through the held trip, stopped
with "timestep too small" in Q1 just after the flip at tt and 85 C, and in the
trim segment node T1 at ss_cold, with a maximum step of 200 ns. At 20 ns it
ran through at tt and 85 C. The transient's operating point failed at tt and
-40 C. Every pass of the bench now starts from a reset circuit, and the
operating point at that point still failed afterwards, also when the
transient started 2 mV from the trip instead of at the range end (scratch
copies of that run's deck), so the reset is not the fix and the fault stays
open (note 8.10).

8.8 Transients stopped in the solver
------------------------------------

Several transients of the mirror node stop with "timestep too small" in the
core's npn array. The function bench at tt stops 2 µs after the supply steps
down to 0.95 V (102.0 µs on the schematic, 102.5 µs on the extracted leaves),
as the macro trips (`signoff sim` on commit 930cbf5 with the core amplifier of
commit 498176a). With the first change of the core amplifier (340 µm² inputs,
loads of two PG units a side and a 120 nA tail), the iq bench's power-up on
the extracted leaves stopped at 45 µs at tt, just after NRST was released
while B still sat 10 mV below A, PLG fell from 0.57 V to 0.27 V as the PL
cascode's bias followed NG down, and N rose to 1.1 V past its clamp. On the
schematic the same bench released at 40.5 µs and gave 2.99 µA. With loads of
w=2.5u l=20u at the old tail and inputs, the iq bench ran through on the
extracted leaves (3.03 µA) and the core offset term of the trip split fell
from -22.5 mV to -0.80 mV at tt (trip_terms on the schematic). The cause of the
stops in the function bench is not found.

The startup bench on the extracted leaves (commit 930cbf5) gave ok = 0 on the
1 µs ramp at ss_cold and ff_hot, with the extracted PTAT current still
drifting 2.2 % and 5.6 % at the end, and on the 100 µs ramp at ss_cold
(5.9 %), where the first cut's start-up settled. The 100 µs ramp at tt and
ff_hot settled.

8.9 Detection delay of the mirror node
--------------------------------------

The delay bench on the extracted leaves (commit 90663da) gave 2.20 µs at tt,
2.66 µs at ss_cold and 1.89 µs at ff_hot, against 1.66 µs at tt on the
schematic of commit a37df4c. One µs after the step N still sits within
30 mV of its released level. After the step the conveyor amplifier must move
G3 by about 50 mV through the 24u × 24u Miller capacitor to X, which its
output current slews in about 1 µs. A conveyor tail of eight units in place of
four cut the delay at ss_cold to 2.41 µs but took the conveyor loop's margin
at ff_hot and 1.32 V to 40.1°, so it was not kept.

8.10 Fresh operating points of the held sweeps
----------------------------------------------

Each pass of the trip bench starts from a fresh operating point, and at some
points that point failed with "timestep too small" in the npn array after gmin
and source stepping, although the same held macro converged a few mV away. In
the clean-clone CI run of commit 5d8811d this stopped the fine sweep of the
rising trip at ss_cold (the run took 450 s, against 86 s at tt), the fine sweep
of 2 of the 100 samples at tt, the fine sweeps of the trim range bench at one
code at each corner, and every run at tt and -40 C, whose first operating point
at 1.2 V fell back to a transient one that ran past the 20-minute limit.

Scratch copies of the ss_cold trip deck (commit ef163bb) gave the following.
Fresh operating points of the held macro at code 16 and 1.0, 1.03, 1.04, 1.043
and 1.0445 V failed at 1.03 and 1.04 V with the default solver and converged at
all five with KLU, in 16 s for the five together. With KLU the fine sweep of
the falling trip still stopped at 1.02445 V, and a 0.02 mV sweep from 1.042 V
stopped at 1.0423 V, where N sits at 0.23 V and nothing in the held macro
changes fast. Raising the iteration limit of a DC point (itl2) from 50 to 500
let that sweep run through, while itl1, abstol, vntol, gmin and rshunt did not
help, and a larger gmin moved N by 30 mV. The configuration now runs every
bench with KLU and itl2=500, except the noise bench, whose analysis KLU lacks.
It also sets itl1=500, under which the loop bench's figures of note 8.15 were
taken; on the trip deck at tt it changed the run time by less than the spread
of a loaded host.
With them the trip bench gave values at ss_cold (1024.44 and 1043.10 mV, node
gain 135 V/V) and at tt and -40 C (1022.12 and 1040.74 mV) (`signoff sim` on
the sources of commit d2112f4 before the bracket moved to its own bench).

A nested DC sweep (a fine offset source inside a coarse one) redoes the full
operating point at every outer step, so it gives no continuation. A pass whose
analysis stops is now run again from a start moved 4 mV (coarse) or 0.7 mV
(fine) further from the trip, three times at most, before the bench fails.
signoff voids a deck run whose log holds any ngspice error, so a later try
gives a figure only in the trim search, which reads ngspice's exit code.

Two faults of the bench itself were met on the way. The first retry loop used
ngspice's continue, which left the whole control block, so the deck skipped
its own failure message and stopped later on empty trip variables (the
stand-in tests do not reach that path); the loop now uses if and else. With a start off the 2 mV grid, as the
trim range bench gives, the coarse sweep had one point more than its count and
failed its own path check; the sweep now ends half a step past its last point
(tests/test_trip.py, followed starts).

Where a fresh operating point failed, ngspice's transient fallback sometimes
landed on a state from which every later point of the sweep needed the
fallback again. The trim range bench at ss and 27 C spent more than 15
minutes on the fine sweep of code 2 this way (`signoff sim` on commit
b7eaca3). The trip include therefore switches the fallback off (optran with
zero steps), so that such a pass fails at once. With the fallback switched off
the same sweep failed twice and gave 970.30 mV on its third start, against
970.30 mV from a sweep that came down from 1.08 V. At ss_cold a fresh point
1.042 V on the rising side failed with the fallback on or off, with KLU or
the default solver, and with more source or gmin steps (scratch copies of the
trip deck on commit 2896be3), while the point 0.7 mV lower converged.

8.11 Free macro at the rising trip when cold
--------------------------------------------

With the held trips found at ss_cold, the free macro's rising bracket did not
flip within 10 µs of reaching 2 mV past the held trip, at ss_cold and at tt and
-40 C. A scratch transient at ss_cold that holds the supply at 2 mV past the
held trip shows N and the restorer output A ringing for about 25 µs, with
A dipping to 0.58 V and back and RS following, before the macro flips 27 µs
after the ramp ends. With the supply ramped on at 0.2 mV/µs the flip came at
5.4 mV past the held trip. The restorer input's source sits on RS, which rises
with its drain current, so near the trip the stage's gain and speed fall while
N's current is only a fraction of a nA. The bracket now holds 2 mV past the
trip for 40 µs, and it runs in its own bench (bracket, at the three corners),
because its transients took 86 s of the trip bench's 127 s at tt and the 100
mismatch samples do not need it. The bracket passed at the three corners with
10 ns steps (`signoff sim` on commit 6a8fdae), where 20 ns stopped at the
rising flip at ff_hot.

The most likely cause of the ringing is the clamp XNC, whose gate sits on RS.
As N rises past the restorer's threshold, XIN's current lifts RS by up to
0.2 V, which lifts the clamp's level and lets N rise further, so the clamp
closes a positive loop around N that the held bench does not open. That loop
would also explain why the held sweeps at ss_cold fail at points right at the
rising trip. A clamp gated from a replica of RS that carries no restorer
current would open it. This was not tried.

8.12 Bench run times
--------------------

A trip run at tt took about 40 s with two operating points an edge (a 2 mV
coarse sweep and a 91-point fine sweep), against 67 s when a 10 mV and a 1 mV
coarse sweep replaced the 2 mV one, because each operating point costs 8 s to
10 s of gmin stepping while a fine point costs about 0.1 s. The trim range
bench reads every code after code 0 by one fine sweep of 141 points, started
8 mV above the last code's trip. The hold bench runs the early case with the
1 µs ramp only, since a sample keeps its seed over both ramps, and steps the
100 µs ramp at up to 100 ns. A hold run still takes 50 s to 90 s, nearly all
of it in the power-up transients. The clean-clone CI run of commit f6a2ff8
took 1709 s in all, against 4855 s for commit 5d8811d.

8.13 Hold on the 1 µs ramp at ss_cold
-------------------------------------

The hold bench at ss_cold on the 1 µs ramp (`signoff sim` on commit b7eaca3,
no mismatch) kept NRST at up to 9.80 % of VDD up to the rising trip, but NRST
was still low 50 µs after the ramp to 1.2 V, and on the early ramp (to 20 mV
below the rising trip, held 100 µs) NRST rose to VDD, 1.5 mV below the falling
trip. On the 100 µs ramp and at ff_hot on both ramps the bench passed (0.009 %,
0.12 % and 0.002 %). In scratch held sweeps of the trip deck at ss_cold the
start-up node D of the core rests at 0.42 V to 0.58 V when the operating
point is taken at 1.1 V, against 5 mV when the sweep comes up from 0.92 V,
with the same A, B, NG and PG. The start-up detector therefore has two states
with a running core there, and in one of them the kick on PGA is partly on.

8.14 Supply feed-forward for the detection delay
------------------------------------------------

Waveforms of the delay bench on the extracted leaves (tt, commit ef163bb)
showed two lags after the step. The conveyor settled XMC from 276 nA to
165 nA a unit only after about 1.2 µs, and PLG, the gate of the PL diode,
had to rise about 90 mV against VDD while only the small excess of PL's
current over XMK's charged it, which took about 0.6 µs more. N first rose
from 0.60 V to 0.65 V and fell only after about 0.7 µs. An ideal capacitor
that sped up G3 alone gave no gain. Two capacitors from VDD now carry the
step straight to both gates: XCF3 (PMOS in accumulation, w=8u l=8u, gate on
VDD, well on G3) and XCFP (PMOS in inversion, w=4u l=4u, gate on VSS, well
on PLG). The delay bench gave 1.097 µs at ss_cold and 1.567 µs at ff_hot on
the extracted leaves of commit c97b844, with conveyor margins of 48.7° at tt
and 1.0 V, 45.5° at ff_hot and 1.0 V and 48.0° at ff_hot and 1.32 V, and iq
stayed at 3.03 µA.

The first XCFP, an accumulation PMOS with its well on VSS, stopped the delay
bench's operating point at ff_hot. NMOS capacitors leaked 2 nA at tt and
11.7 nA at ff_hot into G3 for 25 µm², about 3.6 mV of conveyor offset, and
were not used. XCFP's own gate leakage, about 0.3 nA in operation, is copied
by PL into N, and it moved the leaf's ratios at ff_hot to 1.6569
(mirror_ratio, limit 1.6583) and 0.4918 (leg_copy_ratio, limit 0.4975).

With the capacitors the free macro's operating point at 1.2 V failed at every
corner, so the delay bench now powers the macro up in 10 µs and steps the
supply 90 µs later. With 20 ns steps the step stopped in the npn array as the
macro tripped at tt and ff_hot; with 10 ns it gave 0.94 µs at tt and 1.51 µs
at ff_hot (scratch copies of the bench on commit 79b1578). The function bench's
brown-out step at ff_hot stops in the same way at 20 ns.

8.15 Start-up detector with a collapsed core
--------------------------------------------

The two states of D in note 8.13 are a core that fell back after the first
kick, not a DC effect of the detector. In a transient at ss_cold on a 1 µs ramp
the core collapsed after the kick was released (A near 5 mV) while NG stayed
at about 0.27 V, right at the detector's threshold, and D crept up for about
80 µs before it kicked again. XSA (w=1u l=1u, gate on B) in series with XSD
now releases D only while the core's B is up as well as NG, so a collapsed
core is kicked again at once, and the loop bench gets its operating point from
a .nodeset of the released detector alone. Gated from A instead, the loop's
operating point at tt and 1.32 V failed. With XSA the detector's released D
is 2.4 mV to 5.9 mV at every corner and supply of the loop bench, the kick
leaks 10 fA to 119 pA when off, and the loop bench gave values at ss_cold
(core gain 21.0 dB at 0.90 V, against -2.7 dB before) and at tt and ff_hot
at both supplies, but none at ss_cold and 1.32 V (commit 4aa501b).

The startup bench still gave ok = 0 at ss_cold on the 1 µs ramp and at ff_hot
on the 1 µs ramp (-3.30 %), and its 100 µs ramp at ss_cold stopped in the npn
array at 142.6 µs. After the release NG overshoots to 0.45 V to 0.48 V and
rings with a period of about 20 µs on the extraction loop, and at ss_cold the
140 nA kick overdrives PG (B - A of about 0.1 V at release). A kick of half
the current removed the collapse in scratch transients but not the drift, and
was not kept. With XSA in the cells together with the feed-forward of note
8.14, the function, hold and delay transients at ss_cold stopped in the npn
array 70 µs to 140 µs after power-up, with 10 ns steps and with either
solver, so XSA was taken out again. The loop bench keeps the detector's
.nodeset, which alone gave the same figures at ss_cold and 0.90 V (core gain
21.04 dB, margins 62.99° core, 40.68° extraction and 48.26° conveyor) and at
tt and 1.32 V (38.49 dB, 66.82°, 39.07° and 52.75°) on commit 3a6950b. The
extraction margin misses 45° at both.

8.16 No reset on a brown-out at ss_cold
---------------------------------------

The function bench at ss_cold now runs through, and it shows that the macro
does not reset on the brown-out: after the 10 µs power-up to 1.08 V NRST is
released, and it stays at VDD through the 30 µs dip to 0.95 V (dip_nrst =
0.95 V), on the cells of commit b7eaca3 and of commit 79b1578 (`signoff sim`).
The delay bench at ss_cold with a 100 µs power-up to 1.2 V, after which NRST
is released, saw no fall of NRST in the 20 µs after the step to 0.95 V
(scratch copy of the bench on commit e1defd0), whereas from a plain
operating point at 1.2 V the step gave 1.097 µs (note 8.14). On the 1 µs
ramp the macro is released at 20 mV below the rising trip (note 8.13).

The waveforms of that delay run show the cause. After the 100 µs ramp the
core's A sits at 9 mV and B at 59 mV, so the core is dead, while NG rests at
0.29 V and PG at 0.86 V. The start-up detector and the keeper's headroom
detector both read NG, whose 0.29 V lies above the detector's threshold of
about 0.26 V, so D stays at 29 mV, the kick is off, HOLD is low and NRST is
released at 155 µs. With no PTAT current N stays at 0.52 V to 0.61 V through
the step, and NRST never falls. A detector that reads the extraction
amplifier's output cannot tell a dead core from a running one at ss_cold.
XSA (note 8.15) released D only with B up, which is the right condition, but
its transients stopped in the solver. This is the most serious open fault of
the release.

8.17 Crossing runs of the mirror node
-------------------------------------

`make crossings` on commit f58a828 (doc/crossings.rst) ran the function,
trip, delay and startup benches at the 24 crossings. The held trips gave a
value at every crossing: falling trips of 1013.1 to 1028.9 mV, rising trips
of 1040.8 to 1056.1 mV and 18.6 to 28.8 mV of hysteresis at code 16. The node
gain was 22.7 to 120.8 V/V and fell below 50 V/V at every 85 C crossing
with a fast or skewed MOS corner and at ss with best-case passives, where
the rising trip has the least gain. The function bench passed at 10
crossings, gave ok = 0 at 5 and no value at 9, and the delay bench gave 0.92
to 1.21 µs at 10 crossings and no value at 14. Nearly every -40 C crossing
failed the early case or the delay bench's release before the step, as the
dead core of note 8.16 predicts, and the 85 C crossings with fast NMOS
stopped in the solver at the brown-out step. The startup bench settled at 6
crossings on the 1 µs ramp and at 20 on the 100 µs ramp.


8.18 Trip noise away from the trip
----------------------------------

The noise bench looked for N at 0.25 V on a DC sweep of the free macro in
0.5 mV steps. At tt that sweep folds at 1.0285 V, 6.5 mV above the held
trip, where N drops from 0.50 V to 0.18 V in one step (scratch copy of the
bench on commit 8a5bf48). No point had N at 0.25 V, so the .noise ran in the
released state with N at 0.699 V, about 170 mV above the trip. The bench now
takes the held falling trip from trip.inc, holds B and A again with VDD on it
and fails where the gain from VDD to N is below 10 V/V. In the clean-clone
CI run of commit 8171808 it gave 1271.1 µV at tt (N at 0.435 V, 195 V/V),
1546.2 µV at ss_cold and 926.3 µV at ff_hot, so the stretch row is missed at
the trip at tt and ss_cold.
