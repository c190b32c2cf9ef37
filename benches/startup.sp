startup: core start-up on a supply ramp to 1.2 V
* ------------------------------------------------------------------------------
* startup.sp        core start-up on a supply ramp to 1.2 V
* ------------------------------------------------------------------------------

.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

* supply ramp to a fixed 1.2 V
VSUP     VS   0  pwl(0 0 {ramp_us * 1u} {1.2 + 0})
RSUP     VS   VDD 1

* trim pins at code 16
RT4      VDD  T4 10k
RT3      T3   0  10k
RT2      T2   0  10k
RT1      T1   0  10k
RT0      T0   0  10k

* KLU runs the ramp about 1.7 times as fast as the default solver
.option klu

* ramp time in us, read by the sequence
VRAMP    RAMP 0  {ramp_us}
RRAMP    RAMP 0  1meg

* PTAT probe, one sink unit on NG with its drain near the level of node Y
VPROBE   PD   0  0.5
XPROBE   PD   xdut.ng 0 0 sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
let settle_stop = @VRAMP[dc] * 1u + 60u
let settle_early = settle_stop - 10u
set settle_stop = "$&settle_stop"
set settle_early = "$&settle_early"
save v(vdd) v(xdut.xcore.xmos.d) i(vprobe)

* ------------------------------------------------------------------------------
* Ramp and settle
* ------------------------------------------------------------------------------
* A core npn stopped the ramp with "timestep too small" at a 100 ns maximum
* step, and at 50 ns on the extracted leaves at ss_cold, 2.7 us into the
* kick. 20 ns ran through.
tran 10n $settle_stop 0 20n
let iptat = -i(vprobe)

let i_end = -1
let i_early = -1
let d_end = -1
let vdd_end = -1
meas tran i_end find iptat at=$settle_stop
meas tran i_early find iptat at=$settle_early
meas tran d_end find v(xdut.xcore.xmos.d) at=$settle_stop
meas tran vdd_end find v(vdd) at=$settle_stop
if i_end = -1 or i_early = -1 or d_end = -1 or vdd_end = -1
  echo "startup: a measure found no point"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let iptat_na = i_end * 1e9
let drift_pct = 100 * (i_end - i_early) / max(abs(i_end), 1e-15)
let ok = 1
if abs(drift_pct) > 2
  let ok = 0
end
if iptat_na < 5
  let ok = 0
end
if d_end > 0.1 * vdd_end
  let ok = 0
end
print ok iptat_na drift_pct
.endc

.end
