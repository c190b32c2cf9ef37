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
configuration in the clean-clone CI run of commit 9de3e13.

| Leaf | Size | Area | Own row on the extracted netlist |
|---|---|---|---|
| bor_npn | 116.40 µm × 126.26 µm | 14697 µm² | Q2 to Q1 area ratio 8.000 (7.97 to 8.03) |
| bor_res | 518.56 µm × 46.98 µm | 24362 µm² | R_L/R1 1.3750 (1.3714 to 1.3786) |
| bor_trim | 116.68 µm × 27.99 µm | 3266 µm² | largest step error at 27 C, 1.349 % at ff_hot (limit 1.6 %) |
| bor_coremos | 673.44 µm × 72.22 µm | 48636 µm² | P2 to PJ current ratio 2.6675 at ff_hot (2.6533 to 2.68) |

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
of commit 9de3e13 measured it (`.ci/run`, which calls `signoff run` on every
configuration). Every figure is on the extracted bor_npn, bor_res, bor_trim
and bor_coremos, with bor_hyst, bor_keeper and bor_buffer on their
schematics. A row marked pending stands in signoff/pending with its reason.
Each figure is as signoff printed it, with its worst case and where it was
found.

| Row | Limit | Figure in the run | Status |
|---|---|---|---|
| function_typical | ≥ 1 | 1 (at least 1) at tt | met |
| function | ≥ 1 | 1 of 3 runs gave no value: at ss_cold, ngspice: exit code 1 | pending |
| trip_trimmed | 1000 to 1040 mV | 4 of 9 runs gave no value: at tt temp=27, the command of bench trim exited with 1: trim: ngspice failed on trimmed (exit 1) | pending |
| release_trimmed | ≤ 1080 mV | 4 of 9 runs gave no value: at tt temp=27, the command of bench trim exited with 1: trim: ngspice failed on trimmed (exit 1) | pending |
| hysteresis | 15 to 35 mV | 1 of 3 runs gave no value: at ss_cold, ngspice: exit code 1 | pending |
| trip_sigma | ≤ 15 mV | 22 of 100 runs gave no value: at tt sample 5, ngspice had not finished after 10 minutes (patience = 3 triples every time-out) | pending |
| trim_span | ≥ 120 mV | 119.991 mV (at least 120) at ff_hot temp=27; 3 values from 119.99 to 122.44, 1 outside | pending |
| trim_step | ≤ 4 mV | 4 mV (at most 4) at ss_cold temp=27; 3 values from 3.9 to 4 | met |
| hold | ≤ 10 % | 42 of 80 runs gave no value: at ss_cold ramp_us=1 sample 1, ngspice: exit code 1 | pending |
| startup | ≥ 1 | 1 (at least 1) at tt ramp_us=1; 6 values from 1 to 1 | met |
| delay | ≤ 2 us | 4.303947 us (at most 2) at ff_hot; 3 values from 0.65846 to 4.3039, 2 outside | pending |
| stability | ≥ 45 deg | 49.325 deg (at least 45) at ss_cold vdd=1.32; 6 values from 49.325 to 62.012 | met |
| iq | ≤ 6 uA | 2.584822 uA (at most 6) at tt | met |
| early_hold (own row) | ≤ 10 % | 1 of 3 runs gave no value: at ss_cold, ngspice: exit code 1 | pending |
| stability_extraction (own row) | ≥ 45 deg | 49.325 deg (at least 45) at ss_cold vdd=1.32; 6 values from 49.325 to 62.012 | met |
| node_gain (own row) | ≥ 50 V/V | 1 of 3 runs gave no value: at ss_cold, ngspice: exit code 1 | pending |
| hysteresis_samples (own row) | 15 to 35 mV | 22 of 100 runs gave no value: at tt sample 5, ngspice had not finished after 10 minutes (patience = 3 triples every time-out) | pending |

In the same run artbrownout gave SIGNOFF OPEN with its lock check passing, and
bor_npn, bor_res, bor_trim and bor_coremos each gave SIGNOFF PASS (DRC, LVS,
extraction and own row), with the planted layout fault of bor_npn caught.

The decision node of this release is the first cut's, with a gain from VDD to N
at the falling trip of 5.32 V/V at tt and 0.74 V/V at ff_hot in the same run, far below the 50 V/V of the
node_gain row, and three attempts at a cascoded node did not reach a state
that runs every bench (design notes, sections 7.1 to 7.3). The keeper is the
first cut's as well, whose supply detector holds reset up to 1.14 V at
ss_cold, so most rows give no value there. A keeper that releases on the
core's PTAT share met the function bench but made the whole macro's DC sweeps
at ss_cold too slow to run (section 7.4). The start-up kick, the drawn core MOS
leaf, the centred trim step and the wider Miller capacitor are in the cells.
The split of the falling trip against temperature is in section 1.11.

`make crossings` ran the function, trip, delay and startup benches at the 24
crossings of doc/crossings.rst on commit 28da61e, in 69 minutes on 8 cores.
That commit held the keeper of section 7.4 and the 20 µm Miller capacitor, so
its figures differ from this release in those two blocks. Start-up was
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

On this machine (8 cores) the clean-clone run of `.ci/run` for commit 9de3e13
took 3716 s (62 minutes) in all, nearly all of it in `signoff
run` of the macro, against the 30 minutes that CI aims at. The trip searches
of the 100 mismatch samples, the 32 codes of trim_range and the hold runs set
the time.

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
