==========================
artbrownout design review
==========================

1 Review of the plan
====================

The plan of the macro, as given in the artbrownout architecture, was reviewed
before any design work with only the specification and the plan as input. Every
finding is a concrete case worked through the plan by reading and hand
calculation, together with the failure it leads to. The plan was corrected for
each finding, and no requirement of the specification was eased.

Cases R13 to R15 were found later by reading the plan and the specification,
without simulation. They are kept in the same table.

2 Cases and coverage
====================

Table 1 gives each case with its severity, the fix or the reason for none, and
the rows or runs that cover it. Row names are those of the locked limits, and
simulated figures are from the schematic.

.. table:: Table 1. Review cases

   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | Case                                           | Severity | Fix or reason for none                             | Covered by             |
   +================================================+==========+====================================================+========================+
   | R1. The trip is not flat in temperature with   | serious  | w is set from the simulated trip of the core       | trim bench             |
   | the specification's weight of 0.13. The kit's  |          | against temperature at tt, with j = 3/8 (three     | (trip_trimmed,         |
   | npn13G2 extrapolates to 1.02 to 1.07 V rather  |          | PMOS mirror units into N) and a leg of about       | release_trimmed)       |
   | than 1.17 V, so at tt with the code found at   |          | 680 kΩ at code 16. A DC sweep of the core with a   |                        |
   | 27 C the trip reads about 0.99 V at -40 C and  |          | fixed rhigh leg put the code-16 falling trip at    |                        |
   | 1.05 V at 85 C. trip_trimmed fails and the     |          | 1.0240, 1.0226 and 1.0211 V at -40, 27 and 85 C.   |                        |
   | 85 C release reaches the 1.08 V limit.         |          | The slope is larger at ss and ff and is open for   |                        |
   |                                                |          | the next work package.                             |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R2. The untrimmed sigma was budgeted at 9.7 mV | serious  | Q1 and Q2 are 25 and 200 repeated npn13G2          | trip_sigma             |
   | but comes to about 14 mV with the correct      |          | instances.                                         |                        |
   | gains (100 samples at tt). The bipolar area    |          |                                                    |                        |
   | error, the core amplifier offset and the copy  |          |                                                    |                        |
   | of I_P into the PTAT extraction dominate, and  |          |                                                    |                        |
   | an error in that copy counts twice because     |          |                                                    |                        |
   | half of I_P is CTAT.                           |          |                                                    |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R3. A PMOS conveyor into an NMOS diode does    | serious  | The PTAT sink is a regulated NMOS sink at Y. The   | trim and stability     |
   | not fit under VBE at ff_hot. VBE is about      |          | extraction amplifier is a symmetric OTA, so NG can | rows at every corner   |
   | 0.45 V at the trip, while VGS of the diode     |          | swing below its input tail node. The leg conveyor  |                        |
   | plus VSD,sat of the conveyor needs 0.45 to     |          | is an NMOS with its source on N, because a PMOS    |                        |
   | 0.55 V. Both conveyors then leave saturation   |          | conveyor needs a gate below the amplifier's output |                        |
   | and the trip moves about 18 mV from its 27 C   |          | range.                                             |                        |
   | trim.                                          |          |                                                    |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R4. The start-up branch can turn off while the | serious  | Start-up node D stays high until the PTAT sink     | startup and hold rows  |
   | core runs on its resistors. With Q1 and Q2     |          | (two sink units) overcomes a weak pull-up of eight |                        |
   | off, VA equals VB at any mirror current, so    |          | long PMOS in series, at roughly half the nominal   |                        |
   | the mirror conducts at a few nA while the PTAT |          | PTAT current. D also holds the conveyor off, so a  |                        |
   | current is near zero. The leg then wins at N   |          | dead core cannot lift N. The settle timer is       |                        |
   | and the settle timer still runs out (ss_cold,  |          | discharged by PTAT sink units.                     |                        |
   | 1 µs ramp, amplifier offset of the             |          |                                                    |                        |
   | unfavourable sign).                            |          |                                                    |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R5. With no PTAT current the output chain of   | serious  | The keeper drives HOLD into the buffer, where an   | hold and function rows |
   | the plan rests in release, because the leg     |          | NMOS holds the Schmitt output in reset, and it has |                        |
   | holds N low without the core and a low N meant |          | a backup NMOS on NRST. N is left free, because     |                        |
   | release. A keeper on NRST would have to        |          | pulling it to VSS put the PTAT sink into triode    |                        |
   | overpower the output PMOS sized for 1 pF,      |          | and its channel charge kicked NG when N was let    |                        |
   | about 100 µA at 1.2 V (power-up from 0.35 V,   |          | go. The level restorer's output is held high in    |                        |
   | or a stuck core).                              |          | reset by a pull-up gated by NRST.                  |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R6. The trim step does not fit its window of   | serious  | Binary-weighted rhigh segments 2 µm wide, with the | trim_range rows        |
   | ±1.6 % (trim_range at 27 C, every corner). The |          | LSB at the VDD end. Segment k is bypassed by a     | (trim_span, trim_step) |
   | first values gave a step of 4.1 to 4.2 mV.     |          | PMOS of 2^(4-k) fingers, so the on-resistance of   |                        |
   | Segments 0.5 µm wide carry heads of 6.9 % that |          | each switch scales with its segment.               |                        |
   | do not follow the sheet corner, and a          |          |                                                    |                        |
   | five-level tap tree places five switches in    |          |                                                    |                        |
   | series whose on-resistance changes with the    |          |                                                    |                        |
   | tap voltage.                                   |          |                                                    |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R7. Mirroring the leg current makes detection  | serious  | The leg current enters N through the conveyor, and | delay row              |
   | too slow (ss_cold, step to 0.95 V). Matching   |          | only static currents are mirrored. Open, because   |                        |
   | needs about 340 µm² per NMOS mirror device,    |          | the delay at tt is still above its limit           |                        |
   | and the gate line of several pF must be        |          | (artbrownout design notes, section 5.1).           |                        |
   | recharged before N moves, about 3.6 µs in all. |          |                                                    |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R8. CI time and ramp-rate error. The benches   | serious  | Trips are found by DC sweeps along a supply path,  | trip bench, CI time    |
   | need about 440 trip measurements, and a slow   |          | first in 4 mV steps. trim_range then crosses each  | recorded in the README |
   | ramp reads each edge late by the slew time of  |          | bracket in 0.05 mV steps. The trip, trim, function |                        |
   | N, about 3.6 mV at 1 mV/µs at ff_hot, which    |          | and hold benches use the 4 mV bracket alone,       |                        |
   | adds 7 mV to the hysteresis.                   |          | because fine steps through a fold made the solver  |                        |
   |                                                |          | stall for minutes, so their trips carry up to ±2   |                        |
   |                                                |          | mV. Fresh operating points are not used, because   |                        |
   |                                                |          | near the trip one can land in either state or fail |                        |
   |                                                |          | to converge.                                       |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R9. Shorting the hysteresis segment while NRST | minor    | The hysteresis PMOS shorts its segment while NRST  | hysteresis row         |
   | is low, as the block list of the specification |          | is high.                                           |                        |
   | reads, gives about -25 mV of hysteresis,       |          |                                                    |                        |
   | because the trip rises with R_L.               |          |                                                    |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R10. Injecting the leg into the core's VBE     | minor    | The leg ends on X, which the conveyor amplifier    | trip rows              |
   | node unbalances the core, since about 0.8 µA   |          | holds at the potential of A.                       |                        |
   | would enter a node whose bipolars carry        |          |                                                    |                        |
   | 0.13 µA.                                       |          |                                                    |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R11. A hysteresis segment of 5.5 % was         | minor    | Hysteresis segment of 23.7 kΩ.                     | hysteresis row at      |
   | estimated at 35.0 mV at ff_hot, on the limit,  |          |                                                    | every corner           |
   | and at ss_cold the switch's on-resistance can  |          |                                                    |                        |
   | take the hysteresis below its 15 mV floor.     |          |                                                    |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R12. The supply budget left out a turnaround   | minor    | The mirror is removed with the change of R7. The   | iq and iq_stretch rows |
   | mirror and exceeded the 3 µA stretch row.      |          | iq bench gave 2.52 µA at tt, 1.2 V and 27 C on the |                        |
   |                                                |          | schematic.                                         |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R13. No bench tested whether the settle timer  | serious  | The function bench holds VDD at most 20 mV below   | function and hold rows |
   | outlasts the settling of the core. On a 1 µs   |          | that run's rising trip for 100 µs after a 1 µs     |                        |
   | ramp to a level 20 mV below the rising trip,   |          | ramp and requires NRST below 10 % of VDD. The hold |                        |
   | held for 100 µs, a timer that ends while the   |          | bench runs the same early case in its mismatch     |                        |
   | PTAT current is still low lets NRST release    |          | runs. The case failed at first (release at 27 µs   |                        |
   | below the trip.                                |          | at tt) and passed once the keeper held the buffer  |                        |
   |                                                |          | instead of N (early_pct 0.67 % at tt, function     |                        |
   |                                                |          | bench).                                            |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R14. The loop of the PTAT extraction amplifier | serious  | The loop bench opens the core amplifier and the    | loop rows (stability,  |
   | had no stability check. An estimate gave about |          | extraction amplifier at their outputs, which the   | and the own row        |
   | 40° of phase margin, with the pole of the      |          | core cell brings out as ports, and prints the      | stability_extraction)  |
   | extraction node near 90 kHz.                   |          | smaller margin as pm_deg. The OTA mirrors are      |                        |
   |                                                |          | short, and a 20 µm × 20 µm PMOS Miller capacitor   |                        |
   |                                                |          | with a series rhigh resistor is placed across the  |                        |
   |                                                |          | sink. In the clean-clone CI run of commit f6e655f  |                        |
   |                                                |          | the extraction loop had 47.9° and 47.4° at tt (VDD |                        |
   |                                                |          | 1.0 and 1.32 V) and 45.7° at ss_cold and 1.32 V,   |                        |
   |                                                |          | its worst case, and the core loop 55.0° or more.   |                        |
   |                                                |          |                                                    |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | R15. Headroom below VBE was budgeted at ff and | minor    | NMOS thresholds in this PDK are low (an NMOS w=2u  | crossing runs of the   |
   | 85 C, but slow MOS at 85 C is tighter for the  |          | l=10u at 30 nA has a VGS of 0.17 V at tt and       | next work package      |
   | core amplifier tail and the conveyor           |          | 0.09 V at ff and 85 C), so the stacks below VBE    | (open)                 |
   | reference. VBE is still about 0.42 to 0.45 V   |          | have headroom. The binding stack was the           |                        |
   | there, and the slow VGS is higher.             |          | extraction amplifier output at cold, where a VBE   |                        |
   |                                                |          | of 0.64 to 0.69 V lifts the tail node, and the     |                        |
   |                                                |          | symmetric OTA of R3 removes it. Slow MOS at 85 C   |                        |
   |                                                |          | is not a locked corner and is open.                |                        |
   +------------------------------------------------+----------+----------------------------------------------------+------------------------+

R1, R7 and R15 are open as stated in Table 1.


3 Review of the first cut
=========================

The first cut was reviewed from its clean-clone CI run, the netlists of every
cell, the DC paths of the trip bench and runs at crossings of the ranges. Table 2
gives each finding with its severity, its fix or the reason for none, and the
rows or runs that cover it. Figures are from `signoff sim` runs unless stated.

.. table:: Table 2. Findings on the first cut

   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | Case                                             | Severity | Fix or reason for none                             | Covered by             |
   +==================================================+==========+====================================================+========================+
   | F1. The decision node has almost no gain, so the | serious  | Open after three recorded attempts. The trip bench | node_gain and          |
   | output stage sets the trip and the hysteresis    |          | prints the gain at both trips, and the own row     | hysteresis_samples own |
   | (5.5 V/V through the falling trip at tt, 1.5 to  |          | node_gain (at least 50 V/V at every corner) stands | rows, hysteresis row   |
   | 3 V/V at ff_hot).                                |          | in signoff/pending with 5.57 V/V at tt and 2.60    |                        |
   |                                                  |          | V/V at ff_hot on the first-cut node in the clean-  |                        |
   |                                                  |          | clone CI run of commit 66447ce. A first attempt    |                        |
   |                                                  |          | reached 140 and 123 V/V at tt in held scratch      |                        |
   |                                                  |          | sweeps but lost the operating point at -40 C       |                        |
   |                                                  |          | (design notes, section 7.1). A second attempt      |                        |
   |                                                  |          | (commit 8ecd22a) reached 104 V/V at the falling    |                        |
   |                                                  |          | trip at tt and 81.0 and 50.9 V/V at ff_hot, but    |                        |
   |                                                  |          | its rising trip at tt was refused, its operating   |                        |
   |                                                  |          | point needed a shunt and its delay was 3.29 µs     |                        |
   |                                                  |          | (design notes, section 7.2). A third attempt       |                        |
   |                                                  |          | traced the operating point's need for a shunt to   |                        |
   |                                                  |          | the convergence of the R2C chain under Y and found |                        |
   |                                                  |          | no circuit change for it (section 7.3). None is in |                        |
   |                                                  |          | the cells.                                         |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | F2. The trip search's supply path glitched (one  | serious  | Fixed. Each trip is bracketed on the whole macro   | tests/test_trip.py;    |
   | point at 1.2 V, hysteresis of 103 to 124 mV in   |          | in 2 mV steps. The fine trip then comes from a     | trip, trim_range,      |
   | three samples), and every trip sat on a 3.93 mV  |          | sweep with the Schmitt output B held by the bench, | trim, function and     |
   | grid.                                            |          | first on its pre-trip rail and then moved off it   | hold benches           |
   |                                                  |          | while a servo on the supply balances the hold, so  |                        |
   |                                                  |          | that no loop regenerates and the sweep has no      |                        |
   |                                                  |          | fold. The trip is the turning point of that        |                        |
   |                                                  |          | balanced curve, whose neighbours lie within 0.1 mV |                        |
   |                                                  |          | (design notes, section 4.3). The bench fails if a  |                        |
   |                                                  |          | point leaves its path, if the turning point is     |                        |
   |                                                  |          | missing or unbalanced, if the fine trip lies more  |                        |
   |                                                  |          | than 2 mV from the bracket, or if a measure finds  |                        |
   |                                                  |          | no point. At ss_cold the rising sweeps still stop  |                        |
   |                                                  |          | in the solver at the macro's fold on some states   |                        |
   |                                                  |          | of the cells (section 4.5).                        |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | F3. The keeper's fixed supply detector fails at  | serious  | Fixed in the circuit, not yet judged over the      | function, early_hold,  |
   | both ends of the ranges (hold to 1.139 V at      |          | mismatch samples. The keeper reads the core's      | hold and trip rows at  |
   | ss_cold, release in the early case at a slow hot |          | ratio of PTAT sink current to mirror current from  | ss_cold                |
   | crossing).                                       |          | PG and NG: a headroom detector at 3/5 asserts      |                        |
   |                                                  |          | HOLD, and a start detector at 1/3 resets a settle  |                        |
   |                                                  |          | timer charged from a mirror unit through a PMOS    |                        |
   |                                                  |          | chain into a MIM capacitor (design notes, section  |                        |
   |                                                  |          | 3.4). HOLD ends at 0.685 V at tt, 0.845 V at       |                        |
   |                                                  |          | ss_cold and 0.615 V at ff_hot, 150 mV or more      |                        |
   |                                                  |          | below the falling trip, in DC sweeps of a scratch  |                        |
   |                                                  |          | deck on commits 7c454f3 and 88d9574. The hold      |                        |
   |                                                  |          | bench gave 1.42 % at ss_cold on the 1 µs ramp      |                        |
   |                                                  |          | (`signoff sim` on commit b8bb830), and the         |                        |
   |                                                  |          | function bench gave ok = 1 at every corner (at     |                        |
   |                                                  |          | ss_cold on commit b8bb830), with the early case at |                        |
   |                                                  |          | 1.41 % at ss_cold. The release at ss_cold comes 8  |                        |
   |                                                  |          | µs before the 50 µs limit. In the clean-clone CI   |                        |
   |                                                  |          | run of commit 66447ce every hold run at ss_cold    |                        |
   |                                                  |          | gave no value, as the rising sweeps there stop in  |                        |
   |                                                  |          | the solver (section 4.5).                          |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | F4. The trimmed trip moves up to 27 mV over      | serious  | Open, cause found. The split of the falling trip   | trip_trimmed,          |
   | temperature (tt, code 20, 1043.4 mV at 85 C).    |          | at code 16 into its terms (design notes, section   | release_trimmed        |
   |                                                  |          | 1.11) shows the ΔVBE term outweighing the VBE term |                        |
   |                                                  |          | by about 22 mV from 27 to 85 C and 23 mV from 27   |                        |
   |                                                  |          | to -40 C at every corner, because the sink error   |                        |
   |                                                  |          | and the core amplifier offset take about 68 mV off |                        |
   |                                                  |          | the trip at tt, which the leg makes up with a      |                        |
   |                                                  |          | ratio about 20 % above the one where the two terms |                        |
   |                                                  |          | cancel. At ff_hot and 85 C the sink error moves a  |                        |
   |                                                  |          | further -24.5 mV, as the sink into N nears triode. |                        |
   |                                                  |          | The fix (PJ removed, the sink into N cut to 6.625  |                        |
   |                                                  |          | units of XMS, and the sink error and offset        |                        |
   |                                                  |          | removed) is not in the cells, because it rests on  |                        |
   |                                                  |          | the decision node of F1. The 1057.64 mV at tt and  |                        |
   |                                                  |          | -40 C in the clean-clone CI run of commit fb96169  |                        |
   |                                                  |          | came from the first-cut keeper holding reset.      |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | F5. Detection is slow (2.23 µs at tt, 2.44 µs at | serious  | Partly fixed. The PG and PGA wiring of the drawn   | delay row              |
   | ff_hot) and gave no value at ss_cold.            |          | core MOS leaf was shielded and N kept apart from   |                        |
   |                                                  |          | NG and Y, the conveyor's gate clamp became a PMOS  |                        |
   |                                                  |          | into VSS, the conveyor amplifier's tail was        |                        |
   |                                                  |          | doubled, the restorer got two pull-up units, and   |                        |
   |                                                  |          | the keeper's timer capacitor now goes to VSS       |                        |
   |                                                  |          | (design notes, sections 1.13, 3.4, 3.5, 5.1 and    |                        |
   |                                                  |          | 6.16). The clean-clone CI run of commit 66447ce    |                        |
   |                                                  |          | gave 1.68 µs at tt, 1.08 µs at ff_hot and 3.73 µs  |                        |
   |                                                  |          | at ss_cold on the extracted leaves, where N slews  |                        |
   |                                                  |          | at about 0.06 V/µs. Open at ss_cold.               |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | F6. Start-up at ss_cold on the 1 µs ramp is not  | serious  | Fixed. The kick on PG is a stack of four long NMOS | startup row            |
   | settled 60 µs after the ramp (39 % drift over    |          | driven from a buffered D (design notes, section    |                        |
   | the last 10 µs).                                 |          | 1.10). The startup bench gave ok = 1 on both ramps |                        |
   |                                                  |          | at tt, ss_cold and ff_hot, at ss_cold with -0.34 % |                        |
   |                                                  |          | drift on the 1 µs ramp and 0.0005 % on the 100 µs  |                        |
   |                                                  |          | ramp on commit 635ed17, with the keeper of section |                        |
   |                                                  |          | 7.4. The start-up stays in the cells with the      |                        |
   |                                                  |          | first-cut keeper.                                  |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | F7. The trim steps use 2.8 % of a ±1.6 % window  | minor    | Fixed. With the trip resolved well below the old   | trim_span, trim_step   |
   | off centre (span 119.998 mV at ff_hot).          |          | 0.05 mV grid the steps spread by about 0.06 mV     |                        |
   |                                                  |          | over the codes, and the unit is now 8.04 µm, which |                        |
   |                                                  |          | leaves 0.3 % at both ends of the window: a span of |                        |
   |                                                  |          | 120.38 mV at ff_hot and a largest step of 3.99 mV  |                        |
   |                                                  |          | at ss_cold in the clean-clone CI run of commit     |                        |
   |                                                  |          | 66447ce (design notes, section 2.2).               |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | F8. Trip noise is 1.2 to 1.9 mV rms (stretch     | minor    | No repair before the binding rows are met, as the  | noise (stretch)        |
   | row).                                            |          | finding states.                                    |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | F9. The trip search was a 265-line program in    | minor    | Fixed. benches/trip.inc holds one loop over codes  | tests/test_trip.py     |
   | ngspice's control language.                      |          | and edges, with one coarse sweep, one held         |                        |
   |                                                  |          | balanced sweep and one short sweep for the node    |                        |
   |                                                  |          | gain for each trip, and a behavioural stand-in     |                        |
   |                                                  |          | whose B regenerates through RST tests it with      |                        |
   |                                                  |          | known trips.                                       |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+

4 Review of the corners and the drawn leaves
=============================================

The corners and the drawn leaves of the first cut were reviewed from its
clean-clone CI run, the netlists of every cell and plain DC sweeps of the
whole macro at ss_cold (findings G1 to G8), and the revised decision node of
the architecture was reviewed with the specification (findings H1 to H4).
Finding G9 came from the run log of the noise bench at tt and from the
power-up transients at ss_cold of design notes 8.16. Finding G10 came from a
KLayout DRC run on a clean checkout of commit d8981d6. Table 3 gives each
finding with its fix and the rows or runs that cover it.
Figures are from `signoff sim` runs on the extracted leaves unless stated.

.. table:: Table 3. Findings on the corners and the revised decision node

   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | Case                                             | Severity | Fix or reason for none                             | Covered by             |
   +==================================================+==========+====================================================+========================+
   | G1. The trimmed trip drifted about +23 mV to 85  | serious  | Fixed. No copy of I_P enters N (w = 0), the copies | trip_trimmed,          |
   | C and -24 mV to -40 C at every corner (trim      |          | run at matched drain voltages under cascodes, and  | release_trimmed,       |
   | bench, 1045.7 mV at tt and 85 C).                |          | the core amplifier's loads sit at the PG units'    | trip_drift goals       |
   |                                                  |          | current density (design notes 8.5). In the clean-  |                        |
   |                                                  |          | clone CI run of commit f6a2ff8 the code-16 trip at |                        |
   |                                                  |          | tt moved +1.74 mV from 27 to -40 C and -1.56 mV to |                        |
   |                                                  |          | 85 C, and the trimmed falling trips lay between    |                        |
   |                                                  |          | 1014.18 and 1023.58 mV at all three corners and    |                        |
   |                                                  |          | temperatures.                                      |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | G2. The decision node had 2.6 to 6.5 V/V of gain | serious  | Fixed at tt and ss_cold. In the clean-clone CI run | node_gain,             |
   | and the conveyor left regulation above the trip. |          | of commit f6a2ff8 the node gain was 73.4 V/V at tt | hysteresis_samples     |
   |                                                  |          | and 124.2 V/V at ss_cold, but 38.79 V/V at the     |                        |
   |                                                  |          | rising trip at ff_hot, so the row stays open.      |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | G3. The core amplifier carried 1.65 to 3.25 mV   | serious  | Offset fixed: the loads sit at the PG units'       | core_gain, stability   |
   | of systematic offset and ran out of headroom     |          | current density, and the offset term of the trip   |                        |
   | near the trip at ss_cold.                        |          | split fell from -22.5 mV to -0.80 mV at tt (design |                        |
   |                                                  |          | notes 8.5, 8.8). Headroom open after three         |                        |
   |                                                  |          | recorded attempts: 21.04 dB of core loop gain at   |                        |
   |                                                  |          | ss_cold and 0.90 V in the clean-clone CI run of    |                        |
   |                                                  |          | commit f6a2ff8, once the loop bench's operating    |                        |
   |                                                  |          | point holds the start-up kick off (design notes    |                        |
   |                                                  |          | 8.6, 8.15).                                        |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | G4. Every ss_cold row that needs a trip had no   | serious  | Mostly fixed. The trip is read from held sweeps of | every ss_cold row;     |
   | value, because the trip bench's supply path      |          | an independent supply (design notes 8.7), and with | trip, function and     |
   | stalled at the fold.                             |          | KLU and 500 iterations a DC point the trip,        | hold benches           |
   |                                                  |          | bracket, trim, trim range, hold and function       |                        |
   |                                                  |          | benches gave values at ss_cold in the clean-clone  |                        |
   |                                                  |          | CI run of commit f6a2ff8 (design notes 8.10). A    |                        |
   |                                                  |          | fresh operating point can still fail, which voids  |                        |
   |                                                  |          | the run (one trip sample and three hold runs in    |                        |
   |                                                  |          | that CI run), the delay bench gives no value at    |                        |
   |                                                  |          | ss_cold (design notes 8.16) and the loop bench     |                        |
   |                                                  |          | none at ss_cold and 1.32 V.                        |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | G5. The untrimmed spread was at its limit        | serious  | Partly fixed. The sinks and copies at N are w=0.6u | trip_sigma,            |
   | because the plan's device areas were not used.   |          | l=100u and cascoded, the leg copies w=2u l=30u.    | hysteresis_samples     |
   |                                                  |          | trip_sigma was 11.25 mV over 99 of the 100 samples |                        |
   |                                                  |          | at tt in the clean-clone CI run of commit f6a2ff8, |                        |
   |                                                  |          | with sample 77 void. The core amplifier's 340 um2  |                        |
   |                                                  |          | inputs stopped a power-up transient in the solver  |                        |
   |                                                  |          | and were not kept (design notes 8.8).              |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | G6. The conveyor loop had no stability check.    | serious  | Fixed. The loop bench opens the conveyor loop at   | stability_conveyor     |
   |                                                  |          | G3A and G3 and prints its margin, compensated by a |                        |
   |                                                  |          | Miller capacitor from X to G3 (design notes 8.2).  |                        |
   |                                                  |          | With the supply feed-forward the conveyor margin   |                        |
   |                                                  |          | was 48.7 deg at tt and 1.0 V and 45.5 deg and 48.0 |                        |
   |                                                  |          | deg at ff_hot (commit c97b844), 48.3 deg at        |                        |
   |                                                  |          | ss_cold and 0.90 V and 52.7 deg at tt and 1.32 V   |                        |
   |                                                  |          | (commit 3a6950b); no value at ss_cold and 1.32 V   |                        |
   |                                                  |          | (design notes 8.14, 8.15).                         |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | G7. CI took 39 minutes and its slowest bench was | minor    | Fixed. The bracket has its own bench at the three  | CI time                |
   | capped by a 3-minute time-out.                   |          | corners, the trim range bench reads each code      |                        |
   |                                                  |          | after the first by one fine sweep, the hold bench  |                        |
   |                                                  |          | runs the early ramp once a sample, and each        |                        |
   |                                                  |          | bench's limit is at least three times its slowest  |                        |
   |                                                  |          | run (design notes 8.12). The clean-clone CI run of |                        |
   |                                                  |          | commit f6a2ff8 took 1709 s.                        |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | G8. The delay was 3.73 us at ss_cold on the      | serious  | Fixed at tt and ff_hot. Capacitors from VDD to G3  | delay                  |
   | extracted leaves.                                |          | and PLG carry the step to the copy into N (design  |                        |
   |                                                  |          | notes 8.14): 0.944 us at tt and 1.513 us at ff_hot |                        |
   |                                                  |          | in the clean-clone CI run of commit f6a2ff8. At    |                        |
   |                                                  |          | ss_cold the delay bench gives no value, because    |                        |
   |                                                  |          | after the power-up the core is dead (design notes  |                        |
   |                                                  |          | 8.16).                                             |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | G9. The ss_cold trip rows and trip noise came    | serious  | Dead core at ss_cold: no trip (design notes 8.16). | function, noise        |
   | from states the macro in use misses.             |          | Noise at the held falling trip: 1271.1 uV at tt,   |                        |
   |                                                  |          | missed.                                            |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | G10. The base-collector bars of bor_npn stood    | serious  | Fixed. The bars stand 0.22 um from the emitter     | make widespace (every  |
   | 0.20 um from the emitter Metal1 over 1.55 um,    |          | (design notes 6.17). tools/widespace.py runs the   | leaf), signoff run of  |
   | against the 0.22 um of M1.e (578 places). The    |          | wide-line rules unshielded on every leaf; all four | bor_npn,               |
   | kit's deck, run shielded, reported none.         |          | are clean in the clean-clone CI run of 8699ffd.    | tests/test_widespace.py|
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | H1. N switched where a cascoded sink cannot run. | serious  | Fixed. The restorer's input has its source on RS,  | node_gain,             |
   |                                                  |          | a replica of the cascoded sink's drain, and N's    | trip_trimmed at ff_hot |
   |                                                  |          | released level is clamped by a PMOS from N to VSS  |                        |
   |                                                  |          | with its gate on RS.                               |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | H2. The leg copies ran at drain voltages that    | serious  | Fixed. XMC and XMK sit under a common-gate pair on | trip_trimmed,          |
   | drift apart.                                     |          | VCN, PN's cascode is biased from a replica of PL,  | trip_drift goals       |
   |                                                  |          | and XMS and XMN share one cascode line. The copy,  |                        |
   |                                                  |          | node and sink terms of the trip split are each     |                        |
   |                                                  |          | under 1 mV at every corner (trip_terms, commit     |                        |
   |                                                  |          | 9ffc0be).                                          |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | H3. The delay at ss and -40 C reached about 2.3  | serious  | k is 1/2 and N is clamped. The delay is under 2 us | delay, iq              |
   | us at k = 1/4.                                   |          | at tt and ff_hot with the supply feed-forward, and |                        |
   |                                                  |          | iq was 3.028 uA, in the clean-clone CI run of      |                        |
   |                                                  |          | commit f6a2ff8; ss_cold is open (G8).              |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+
   | H4. Plain sweeps through the fold are not a safe | serious  | Fixed in the method: B and A are held for both     | bracket, every ss_cold |
   | trip method.                                     |          | trips and the free macro only brackets, in its own | row, CI time           |
   |                                                  |          | bench (design notes 8.7, 8.11). At ss_cold the     |                        |
   |                                                  |          | free macro rings for about 25 us before it flips 2 |                        |
   |                                                  |          | mV past the held trip, most likely through the     |                        |
   |                                                  |          | restorer clamp's loop on RS (design notes 8.11).   |                        |
   +--------------------------------------------------+----------+----------------------------------------------------+------------------------+

