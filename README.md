# artbrownout

artbrownout is a brown-out and power-on reset macro for the 1.2 V core rail of
an image-sensor SoC in IHP SG13G2. NRST is held low while the rail is below a
falling trip of 1.02 V (±20 mV after trim) and released about 25 mV higher,
below the 1.08 V lowest operating supply. NRST is defined from 0.35 V of supply
upward. The decision is made in current inside a Banba bandgap core, so there is
no reference voltage handed to a separate comparator that could chatter while
the reference itself starts or collapses.

## Design

The leg current (VDD - VBE)/R_L enters the decision node N through a conveyor
that holds the leg's low end X at the core's VBE node A. A PMOS copy of the core
current adds j·I_P at N, and an NMOS mirror of the extracted PTAT current sinks
c·I_PTAT. N rises when the sourced currents win, which happens above

    V_trip = (1 - w)·VBE + m·(R_L/R1)·ΔVBE,   w = j·R_L/R2,  m = c - j

with c = 7 and j = 3/8 in this cut. The block diagram is below.

                 TRIM4..0
                    │
    VDD ─────► bor_trim ──HA──► bor_hyst ──HB──► bor_core ───── N ─────► bor_buffer ───► NRST
                                   ▲               │    │                 ▲   ▲  │      (1 pF)
                                   │               │    └─ PG ────────────┘   │  │
                                   │               └─ NG ──► bor_keeper ─HOLD─┘  │
                                   │                          (backup on NRST)   │
                                   └──────────────────── RST ◄───────────────────┘

| Cell | Block | Contents |
|---|---|---|
| bor_npn | core | Q1 (25 npn13G2) and Q2 (200 npn13G2), 3 × 3 units of 5 × 5 |
| bor_res | core, leg | R1, three R2 and the leg body, rhigh unit segments |
| bor_coremos | core | core amplifier, mirrors, PTAT extraction, conveyor, start-up |
| bor_core | core | wiring of the three leaves |
| bor_trim | leg | five binary rhigh segments with PMOS bypass, hysteresis segment |
| bor_hyst | hysteresis | PMOS that shorts the hysteresis segment while NRST is high |
| bor_keeper | keeper | headroom detector on the core's PTAT share, settle timer, HOLD to the buffer, backup on NRST |
| bor_buffer | buffer | level restorer on N, Schmitt inverter held by HOLD, NRST drivers |
| artbrownout | top | the macro |

bor_npn, bor_res, bor_trim and bor_coremos are drawn in KLayout from the kit's
device cells (layout/), and every macro bench simulates their extracted
netlists. The
configuration lists only leaf cells, and the benches include bor_core and
artbrownout as schematics through benches/macro.inc. The drawn leaves are given
below, with their areas and rows from `signoff run` on each leaf's own
configuration in the clean-clone CI run of commit 66447ce.

| Leaf | Size | Area | Own row on the extracted netlist |
|---|---|---|---|
| bor_npn | 116.40 µm × 126.26 µm | 14697 µm² | Q2 to Q1 area ratio 8.000 (7.97 to 8.03) |
| bor_res | 518.56 µm × 46.98 µm | 24362 µm² | R_L/R1 1.3750 (1.3714 to 1.3786) |
| bor_trim | 116.68 µm × 27.99 µm | 3266 µm² | largest step error at 27 C, 1.350 % at ff_hot (limit 1.6 %) |
| bor_coremos | 673.44 µm × 72.22 µm | 48636 µm² | P2 to PJ current ratio 2.6676 at ff_hot (2.6533 to 2.68) |

Trips are measured by benches/trip.inc. A DC sweep of the whole macro in 2 mV
steps brackets each trip. The bench then holds the Schmitt output B, first on
its pre-trip rail and then a little off it while a servo on the supply balances
the hold, so that no loop regenerates and the sweep meets no fold. The trip is
the turning point of that balanced curve, and it must lie within 2 mV of the
whole macro's bracket, or the bench fails. The trip bench also prints the gain
from VDD to N at both trips (gain_vv).

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | monitored 1.2 V rail, 1.08 V to 1.32 V in operation |
| VSS | ground | ground and substrate |
| TRIM4 to TRIM0 | input | static trim code, CMOS levels on VDD, code 16 untrimmed |
| NRST | output | reset, active low, valid from VDD = 0.35 V, drives 1 pF |

## Results

The table below gives each row of the specification as the clean-clone CI run
of commit 66447ce measured it (`.ci/run`, which calls `signoff run` on every
configuration). Every figure is on the extracted bor_npn, bor_res, bor_trim
and bor_coremos, with bor_hyst, bor_keeper and bor_buffer on their
schematics. A row marked pending stands in signoff/pending with its reason.
Each figure is as signoff printed it, with its worst case and where it was
found.

| Row | Limit | Figure in the run | Status |
|---|---|---|---|
| function_typical | ≥ 1 | 1 (at least 1) at tt | met |
| function | ≥ 1 | 1 of 3 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/artbrownout/spec/function/ss_cold/run.log | pending |
| trip_trimmed | 1000 to 1040 mV | 1 of 9 runs gave no value: at ss_cold temp=-40, the command of bench trim exited with 1: trim: ngspice failed on trimmed (exit 1); see build/signoff/artbrownout/spec/trim/ss_cold_temp_-40/command.log | pending |
| release_trimmed | ≤ 1080 mV | 1 of 9 runs gave no value: at ss_cold temp=-40, the command of bench trim exited with 1: trim: ngspice failed on trimmed (exit 1); see build/signoff/artbrownout/spec/trim/ss_cold_temp_-40/command.log | pending |
| hysteresis | 15 to 35 mV | 1 of 3 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/artbrownout/spec/trip/ss_cold/run.log | pending |
| trip_sigma | ≤ 15 mV | 12 of 100 runs gave no value: at tt sample 3, ngspice: exit code 1; see build/signoff/artbrownout/spec/trip/tt_sample_3/run.log | pending |
| trim_span | ≥ 120 mV | 120.378 mV (at least 120) at ff_hot temp=27; 3 values from 120.38 to 122.84 | met |
| trim_step | ≤ 4 mV | 3.99 mV (at most 4) at ss_cold temp=27; 3 values from 3.91 to 3.99 | met |
| hold | ≤ 10 % | 40 of 80 runs gave no value: at ss_cold ramp_us=1 sample 1, ngspice had not finished after 3 minutes (patience = 3 triples every time-out); see build/signoff/artbrownout/spec/hold/ss_cold_ramp_us_1_sample_1/run.log | pending |
| startup | ≥ 1 | 1 (at least 1) at tt ramp_us=1; 6 values from 1 to 1 | met |
| delay | ≤ 2 us | 3.733122 us (at most 2) at ss_cold; 3 values from 1.0798 to 3.7331, 1 outside | pending |
| stability | ≥ 45 deg | 1 of 6 runs gave no value: at ss_cold vdd=1.0, the post of bench loop exited with 1: Error: loopgain: the loop gain is below one at the lowest frequency; see build/signoff/artbrownout/spec/loop/ss_cold_vdd_1.0/post.log | pending |
| iq | ≤ 6 uA | 2.546876 uA (at most 6) at tt | met |
| early_hold (own row) | ≤ 10 % | 1 of 3 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/artbrownout/spec/function/ss_cold/run.log | pending |
| stability_extraction (own row) | ≥ 45 deg | 1 of 6 runs gave no value: at ss_cold vdd=1.0, the post of bench loop exited with 1: Error: loopgain: the loop gain is below one at the lowest frequency; see build/signoff/artbrownout/spec/loop/ss_cold_vdd_1.0/post.log | pending |
| node_gain (own row) | ≥ 50 V/V | 1 of 3 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/artbrownout/spec/trip/ss_cold/run.log | pending |
| hysteresis_samples (own row) | 15 to 35 mV | 12 of 100 runs gave no value: at tt sample 3, ngspice: exit code 1; see build/signoff/artbrownout/spec/trip/tt_sample_3/run.log | pending |

In the same run the trim bench chose code 19 at tt, 16 at ss_cold and 21 at
ff_hot, which gave falling trips of 997.4, 1020.9 and 1045.7 mV at tt at -40,
27 and 85 C, 1019.4 and 1042.8 mV at ss_cold at 27 and 85 C, and 997.0, 1021.9
and 1043.7 mV at ff_hot, with rising trips of at most 1079.23 mV. The hold
bench gave at most 0.045 % at ff_hot over its 40 runs, and no value in the 40
runs at ss_cold.

In the same run artbrownout gave SIGNOFF OPEN with its lock check passing, and
bor_npn, bor_res, bor_trim and bor_coremos each gave SIGNOFF PASS (DRC, LVS,
extraction and own row), with the planted layout fault of bor_npn caught.

The decision node of this release is still the first cut's, with a gain from
VDD to N at the falling trip of 5.57 V/V at tt and 2.60 V/V at ff_hot in the
same run, far
below the 50 V/V of the node_gain row, and three attempts at a cascoded node
did not reach a state that runs every bench (design notes, sections 7.1 to
7.3). The keeper now ends the hold on the core's own PTAT share rather than on
a supply level, 150 mV or more below the falling trip at every corner
(section 3.4). The delay was cut by shielding PG in the core MOS leaf,
keeping N apart from NG and Y, a PMOS gate clamp on the conveyor and a
stronger restorer (sections 1.13, 3.5, 5.1 and 6.16). The trim unit (8.04 µm)
and the hysteresis segment (5.2 µm) were set again for the changed leg
current (sections 2.2 and 2.3). The trimmed trip still rises by about 23 mV
from 27 to 85 C at every corner, which the split of section 1.11 traces to
the weight of the VBE and ΔVBE pair. At ss_cold the rising sweeps of the trip
search fall back to transient operating points and often find no trip
(section 4.5), so several rows have no value there.

`make crossings` ran the function, trip, delay and startup benches at the 24
crossings of doc/crossings.rst on commit 28da61e, in 69 minutes on 8 cores.
That commit held an earlier keeper, the first-cut conveyor and the 20 µm
Miller capacitor, so its figures differ from this release, and the crossings
have not been run again. Start-up was
settled at every crossing, the delay lay between 1.65 and 9.14 µs, and 16 of
the 120 runs gave no value, most of them at cold crossings.

## Use

    make          # the macro at typical: function, trip, delay, iq, loop and noise at tt
    make layout   # GDS of the drawn leaves and the netlists simulated for them
    make test     # the layout, pytest, then signoff run on every configuration in signoff/
    make crossings  # function, trip, delay and startup at 24 crossings of the ranges, into doc/crossings.rst

`make test` is what CI runs (.ci/run installs what it needs and calls it).
ngspice, KLayout and signoff come with the machine image; .ci/run installs make
and the Python packages (numpy, scipy, matplotlib, pytest) and stops if any of
the three tools is missing.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine. `signoff run signoff/artbrownout.toml` simulates every row of the
specification at its corners and samples and judges it against the locked
limits in signoff/artbrownout.limits.toml. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which CI prints and which holds every row not yet
met and every part of the specification not built yet.

On this machine (8 cores) the clean-clone run of `.ci/run` for commit 66447ce
took 2342 s (39 minutes) in all, nearly all of it in `signoff run` of the
macro, against the 30 minutes that CI aims at. The trip searches of the 100
mismatch samples and the 80 hold runs set the time. The hold bench stops a run
after 3 minutes, because at ss_cold its rising sweeps fall back to transient
operating points at most points (design notes, section 4.5), and every such
run is a run without a value under the pending hold row.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file (bor_npn and bor_res are written by tools/arrays.py) |
| benches/ | ngspice decks named as the locked figures, the trim command bench, Python measurement code, the leaf benches and trip_terms (split of the falling trip, no row) |
| signoff/ | configuration, locked limits, pending list |
| layout/ | KLayout scripts of the drawn leaves bor_npn, bor_res, bor_trim and bor_coremos, and of their views in doc/ |
| tools/ | netlist writer of the arrays, the filter that gives the extracted netlists the form simulated, and the crossing runs (`make crossings`, outside CI) |
| tests/ | pytest for the measurement code; faults/ holds the planted layout fault, a patch that signoff applies to a copy |
| doc/ | design review, design notes, crossing runs and layout views |
