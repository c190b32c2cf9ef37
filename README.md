# artbrownout

artbrownout is a brown-out and power-on reset macro for the 1.2 V core rail of
an image-sensor SoC in IHP SG13G2. NRST is held low while the rail is below a
falling trip of 1.02 V (±20 mV after trim) and released about 25 mV higher,
below the 1.08 V lowest operating supply. NRST is defined from 0.35 V of supply
upward. The decision is made in current inside a Banba bandgap core, so there is
no reference voltage handed to a separate comparator that could chatter while
the reference itself starts or collapses.

## Design

The leg current I_L = (VDD - V_A)/R_L flows from the trim segments to X, which
the conveyor amplifier holds at the core's VBE node A by driving the gate G3 of
XMC, an NMOS from X to VSS. XMK on G3 copies k·I_L (k = 1/2) into the PMOS
diode PL, and its copy PN sources that current into the decision node N, while
the NMOS mirror XMN sinks c·I_PTAT from N (c = 5/3). PN and XMN are cascoded,
so N has a gain of tens of V/V against VDD at the trip. N rises when the
sourced current wins, which happens above

    V_trip = V_A + (c/k)·(R_L/R1)·ΔVBE

with no copy of the core current at N (w = 0), so the trip is flat where the
rise of ΔVBE/R1 cancels the fall of V_A. Two capacitors from VDD to G3 and to
PL's gate carry a supply step to the copy into N before the conveyor and the
PL diode settle, which keeps the detection delay under 2 µs. The block
diagram is below.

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
| bor_coremos | core | core amplifier, mirrors, PTAT extraction, leg conveyor and copies, decision node, start-up |
| bor_core | core | wiring of the three leaves |
| bor_trim | leg | five binary rhigh segments with PMOS bypass, hysteresis segment |
| bor_hyst | hysteresis | PMOS that shorts the hysteresis segment while NRST is high |
| bor_keeper | keeper | headroom detector on the core's PTAT share, settle timer, HOLD to the buffer, backup on NRST |
| bor_buffer | buffer | level restorer on N referenced to RS, clamp on N, Schmitt inverter held by HOLD, NRST drivers |
| artbrownout | top | the macro |

bor_npn, bor_res, bor_trim and bor_coremos are drawn in KLayout from the kit's
device cells (layout/), and every macro bench simulates their extracted
netlists. The configuration lists only leaf cells, and the benches include
bor_core and artbrownout as schematics through benches/macro.inc. The drawn
leaves are given below with their areas and own rows, from `signoff run` on
each leaf's own configuration in the clean-clone CI run of commit f6a2ff8.

| Leaf | Area | Own row on the extracted netlist |
|---|---|---|
| bor_npn | 14697 µm² | Q2 to Q1 area ratio, met; planted layout fault caught |
| bor_res | 25076 µm² | R_L/R1 at every corner (19 to 8 segments), met |
| bor_trim | 3961 µm² | largest step error at 27 C, met |
| bor_coremos | 126220 µm² | XMN to XMS ratio 2.062 at ss_cold and 1.6569 at ff_hot, PN to XMC ratio 0.4918 at ff_hot, pending |

DRC and LVS passed on all four leaves in that run. The kit's DRC deck runs the
rules on the space beside a wide metal line (M1.e, M1.f, Mn.e, Mn.f) shielded,
where a wide line's own edge hides the space, and so missed the 578 M1.e
places of design notes 6.17; tools/widespace.py runs the four rules unshielded on every leaf in `make test`,
and all four leaves are clean under it in the clean-clone CI run of commit
8699ffd.

Trips are measured by benches/trip.inc. The Schmitt output B is held on its
pre-trip rail and the restorer output A at VDD/2, so the held macro has no
loop that regenerates, and a plain DC sweep of the supply source in 2 mV steps
and then 0.05 mV steps finds where the current that holds A changes sign. That
supply is the trip. The trip bench also prints the gain from VDD to N at both
trips (gain_vv). The bracket bench checks the method at the three corners: a
slow transient ramp of the free macro must hold its state 2 mV before each
held trip and flip within 2 mV past it. Every bench runs with KLU and 500
iterations a DC point (the noise bench returns to the default solver for its
analysis), without which the held sweeps stopped in the solver at ss_cold
(design notes, section 8.10). The noise bench takes its .noise on the held
macro with VDD at the held falling trip.

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | monitored 1.2 V rail, 1.08 V to 1.32 V in operation |
| VSS | ground | ground and substrate |
| TRIM4 to TRIM0 | input | static trim code, CMOS levels on VDD, code 16 untrimmed |
| NRST | output | reset, active low, valid from VDD = 0.35 V, drives 1 pF |

## Results

The table below gives each row of the specification as the clean-clone CI run
of commit f6a2ff8 measured it (`.ci/run`, which calls `signoff run` on every
configuration), except the noise row, which is from the clean-clone CI run
of commit 8171808. Every figure is on the extracted bor_npn, bor_res,
bor_trim and bor_coremos, with bor_hyst, bor_keeper and bor_buffer on their
schematics, and was read from the run logs of those CI runs. A row marked
pending stands in signoff/pending with its reason.

| Row | Limit | Figure in the run | Status |
|---|---|---|---|
| function_typical | ≥ 1 | 1 at tt | met |
| function | ≥ 1 | 1 at tt, 0 at ss_cold (dead core), no value at ff_hot (solver) | pending |
| trip_trimmed | 1000 to 1040 mV | 1014.18 to 1023.58 mV at all three corners and temperatures (code 16, code 15 at ss_cold); the ss_cold figures are those of the held sweep of a running core, and after a power-up at ss_cold the core can stay dead and the macro has no falling trip (see function) | met at tt and ff_hot, fails at ss_cold in use (pending under function) |
| release_trimmed | ≤ 1080 mV | 1041.52 to 1049.75 mV; at ss_cold from the held sweep of a running core, and after a power-up the macro can have no release, as for trip_trimmed | met at tt and ff_hot, fails at ss_cold in use (pending under function) |
| hysteresis | 15 to 35 mV | 24.04 mV at tt, 28.32 mV at ff_hot, and 18.66 mV at ss_cold from the held sweep of a running core, where after a power-up the macro can have no hysteresis, as for trip_trimmed | met at tt and ff_hot, fails at ss_cold in use (pending under function) |
| trip_sigma | ≤ 15 mV | 11.25 mV over 99 samples at tt, sample 77 void | pending |
| trim_span | ≥ 120 mV | 120.05 mV at ff_hot, 120.94 mV at tt, 121.37 mV at ss_cold | met |
| trim_step | ≤ 4 mV | at most 3.925 mV (ss_cold) | met |
| hold | ≤ 10 % | 100 % on the 1 µs ramp at ss_cold and in 8 of 18 samples at ff_hot, at most 0.0123 % on the 100 µs ramps | pending |
| startup | ≥ 1 | 1 at tt on both ramps and at ff_hot on the 100 µs ramp, 0 otherwise | pending |
| delay | ≤ 2 µs | 0.944 µs at tt, 1.513 µs at ff_hot, no value at ss_cold | pending |
| stability | ≥ 45 deg | 45.31 and 39.07 deg at tt, 45.45 and 47.93 deg at ff_hot (1.0 and 1.32 V), 42.53 deg at ss_cold and 1.0 V, no value at ss_cold and 1.32 V | pending |
| iq | ≤ 6 µA | 3.028 µA at tt | met |
| iq_stretch (stretch) | ≤ 3 µA | 3.028 µA at tt | missed, pending |
| noise (stretch) | ≤ 1000 µV | 1271.1 µV at tt, 1546.2 µV at ss_cold and 926.3 µV at ff_hot, each at the held falling trip at code 16 (clean-clone CI run of commit 8171808) | missed, pending |
| early_hold (own row) | ≤ 10 % | 4.36 % at tt, 99.9996 % at ss_cold, no value at ff_hot | pending |
| stability_extraction (own row) | ≥ 45 deg | 39.07 to 57.98 deg, as for stability | pending |
| stability_conveyor (own row) | ≥ 45 deg | 45.45 to 52.75 deg, no value at ss_cold and 1.32 V | pending |
| core_gain (own row) | ≥ 40 dB | 21.04 dB at ss_cold and 0.90 V | pending |
| node_gain (own row) | ≥ 50 V/V | 73.4 V/V at tt, 124.2 V/V at ss_cold, 38.79 V/V at ff_hot | pending |
| bracket (own row) | ≥ 1 | 1 at all three corners | met |
| hysteresis_samples (own row) | 15 to 35 mV | 22.49 to 25.11 mV over 99 samples | pending |
| trip drift at tt (own goals) | ±8 mV | +1.74 mV from 27 to -40 C, -1.56 mV to 85 C | met |

The decision node of this release is the mirror node of the architecture,
with supply feed-forward on the conveyor and the PL diode. Its trip is nearly
flat: the code-16 trip at tt moved +1.74 mV and -1.56 mV from 27 C to -40 C
and 85 C, and every trimmed falling trip of the held sweeps lies within 8 mV
of 1.02 V. The most serious open fault is at ss_cold: after a power-up on a
10 µs or a 100 µs ramp the core can be dead while the start-up and headroom
detectors, which read NG, take it as running, so the macro releases NRST and
does not reset on a brown-out (design notes, section 8.16). The node gain at
ff_hot, the extraction loop's margin, the core's headroom at 0.90 V and
several transients that stop in the solver remain open.

`make crossings` ran on the cells of this release (doc/crossings.rst, commit
f58a828). The held trips gave values at all 24 crossings (falling trips of
1013.1 to 1028.9 mV at code 16), but the function and delay benches failed or
gave no value at most -40 C crossings and at the 85 C crossings with fast
NMOS (design notes, section 8.17).

## Use

    make          # the macro at typical: function, trip, bracket, delay, iq, loop and noise at tt
    make layout   # GDS of the drawn leaves and the netlists simulated for them
    make test     # the layout, pytest, the wide-line space check, then signoff run on every configuration in signoff/
    make crossings  # function, trip, delay and startup at 24 crossings of the ranges, into doc/crossings.rst

`make test` is what CI runs (.ci/run installs what it needs and calls it).
ngspice, KLayout and signoff come with the machine image; .ci/run installs make
and the Python packages (numpy, scipy, matplotlib, pytest, klayout) and stops
if any of the three tools is missing.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine. `signoff run signoff/artbrownout.toml` simulates every row of the
specification at its corners and samples and judges it against the locked
limits in signoff/artbrownout.limits.toml. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which CI prints and which holds every row not yet
met and every part of the specification not built yet. signoff prints a
missed stretch row only as a note and fails a plain pending row under it, so
the two missed stretch rows, iq_stretch and noise, stand there as rows whose
reason starts with 'tool:'.

On this machine (8 cores) the clean-clone run of `.ci/run` for commit f6a2ff8
took 1709 s (28.5 minutes) in all, with an empty HOME, and ended with SIGNOFF
OPEN for artbrownout and bor_coremos and SIGNOFF PASS for bor_npn, bor_res and
bor_trim. The 100 trip samples (about 40 s each), the 80 hold runs (50 s to
90 s) and the trim command bench set the time. The run before it, on commit
3ee5c66, gave the same figures and took 1578 s, but failed because
trip_sigma and hysteresis_samples, void in sample 77, were not yet on the
pending list. A clean-clone run of the landing commit d69ba73, which
changes only documents and comments after f6a2ff8, gave the same figures and
verdicts in 1823 s (30.4 minutes). A clean-clone run of commit 8171808, whose
noise bench takes the noise at the held falling trip, gave the same verdicts
in 1991 s (33.2 minutes), of which `make test` took 1984 s, above the
30-minute aim. A clean-clone run of commit b5533a1, which adds the two
tool rows to signoff/pending, gave the same verdicts and noise figures in
1783 s (29.7 minutes). A clean-clone run of commit 8699ffd, which moves the
base-collector bars of bor_npn to the M1.e space and adds the wide-line space
check, gave the same verdicts in 1333 s (22.2 minutes); its noise figures
differ from those above by 0.4 µV at most.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file (bor_npn and bor_res are written by tools/arrays.py) |
| benches/ | ngspice decks named as the locked figures, the trim command bench, Python measurement code, the leaf benches and trip_terms (split of the falling trip, no row) |
| signoff/ | configuration, locked limits, pending list |
| layout/ | KLayout scripts of the drawn leaves bor_npn, bor_res, bor_trim and bor_coremos, and of their views in doc/ |
| tools/ | netlist writer of the arrays, the filter that gives the extracted netlists the form simulated, the unshielded wide-line space check of the drawn leaves (`make widespace`), and the crossing runs (`make crossings`, outside CI) |
| tests/ | pytest for the measurement code and the wide-line space check; faults/ holds the planted layout fault, a patch that signoff applies to a copy |
| doc/ | design review, design notes, crossing runs and layout views |
