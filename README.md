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
| bor_keeper | keeper | supply detector, settle timer, HOLD to the buffer, backup on NRST |
| bor_buffer | buffer | level restorer on N, Schmitt inverter held by HOLD, NRST drivers |
| artbrownout | top | the macro |

bor_npn, bor_res, bor_trim and bor_coremos are drawn in KLayout from the kit's
device cells (layout/), and every macro bench simulates their extracted
netlists. The
configuration lists only leaf cells, and the benches include bor_core and
artbrownout as schematics through benches/macro.inc. The drawn leaves are given
below, with their areas from `signoff run` on each leaf's own configuration.

| Leaf | Size | Area | Own row on the extracted netlist |
|---|---|---|---|
| bor_npn | 116.40 µm × 126.26 µm | 14697 µm² | Q2 to Q1 area ratio 8.000 (7.97 to 8.03) |
| bor_res | 518.56 µm × 46.98 µm | 24362 µm² | R_L/R1 1.3750 (1.3714 to 1.3786) |
| bor_trim | 116.85 µm × 28.00 µm | 3272 µm² | largest step error at 27 C, 1.349 % at ff_hot (limit 1.6 %) |
| bor_coremos | 668.88 µm × 70.22 µm | 46969 µm² | P2 to PJ current ratio 2.6675 at ff_hot (2.6533 to 2.68) |

Trips are measured by benches/trip.inc. A DC sweep of the whole macro in 2 mV
steps brackets each trip, and a second sweep crosses the bracket in 0.05 mV
steps with RST held by the bench, so that the leg cannot regenerate. The held
trip must fall inside the whole macro's bracket, or the bench fails. The trip
bench also prints the gain from VDD to N at both trips (gain_vv).

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | monitored 1.2 V rail, 1.08 V to 1.32 V in operation |
| VSS | ground | ground and substrate |
| TRIM4 to TRIM0 | input | static trim code, CMOS levels on VDD, code 16 untrimmed |
| NRST | output | reset, active low, valid from VDD = 0.35 V, drives 1 pF |

## Results

The table below gives each row of the specification as the clean-clone CI run
of commit fb96169 measured it (`.ci/run`, which calls `signoff run` on every
configuration), with bor_npn, bor_res and bor_trim extracted and the other
cells on their schematics. Where a row gave no figure because some runs failed,
the values of the other runs are read from the run logs of that run. A row
marked pending stands in signoff/pending with its reason.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| function_typical | ok ≥ 1 | 1 | tt | met |
| function | ok ≥ 1 | 1 at tt and ff_hot, none at ss_cold | all | pending |
| early_hold (own row) | ≤ 10 % | 0.70 % at tt, 0.04 % at ff_hot, none at ss_cold | all | pending |
| trip_trimmed | 1000 to 1040 mV | 1057.64 mV | tt, -40 C | pending |
| release_trimmed | ≤ 1080 mV | 1099.76 mV | ff_hot, 85 C | pending |
| hysteresis | 15 to 35 mV | 30.62 mV at tt, 71.67 mV at ff_hot, none at ss_cold | all | pending |
| trip_sigma | ≤ 15 mV | 15.30 mV over 96 samples, 4 without a trip | tt, 100 samples | pending |
| trip_mean (stretch) | none | 1005.58 mV over 96 samples | tt | not measured |
| trim_span | ≥ 120 mV | 119.98 mV | ff_hot, 27 C | pending |
| trim_step | ≤ 4 mV | 3.96 mV | ss_cold, 27 C | met |
| hold | ≤ 10 % | 0.045 % at ff_hot, none at ss_cold | ss_cold, ff_hot, 20 samples | pending |
| startup | ok ≥ 1 | 1 except ss_cold on the 1 µs ramp (no value) | all | pending |
| delay | ≤ 2 µs | 2.64 µs at ff_hot, none at ss_cold | all | pending |
| stability | ≥ 45° | 45.6° | ss_cold, 1.32 V | met |
| stability_extraction (own row) | ≥ 45° | 45.6° | ss_cold, 1.32 V | met |
| iq | ≤ 6 µA | 2.58 µA | tt | met |
| iq_stretch (stretch) | ≤ 3 µA | 2.58 µA | tt | met |
| noise (stretch) | ≤ 1000 µV | 2082 µV | ss_cold | missed, .noise estimate |
| model_mean, model_sigma (stretch) | within 3 and 2 mV of the transistors | none | tt | not built |

The trip bench gave a gain from VDD to N of 5.3 V/V at tt and 0.73 V/V at
ff_hot at the falling trip, far below the 50 V/V that the decision node needs,
and a hysteresis of 27.6 to 33.6 mV over the samples at tt that gave a trip.
Most misses at ss_cold share one cause: the keeper's supply detector holds reset
up to 1.14 V there. A cascoded decision node and a keeper that follows the
core's PTAT share were simulated but are not in the cells yet (design notes,
section 7). The drawn leaves passed DRC, LVS and their own rows in the same run.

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

On this machine (8 cores) the clean-clone run of `.ci/run` for commit fb96169
took 2469 s for `make test`, nearly all of it in `signoff run` of the macro,
which is longer than the 30 minutes that CI aims at. The trip benches with the
extracted leaves take about three times as long as on the schematic.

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
