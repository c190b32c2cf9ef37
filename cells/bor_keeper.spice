* ------------------------------------------------------------------------------
* bor_keeper.spice   core headroom detector, settle timer and hold
* ------------------------------------------------------------------------------

.subckt bor_keeper VDD VSS HOLD NRST PG NG

* ------------------------------------------------------------------------------
* Headroom detector
* ------------------------------------------------------------------------------
* Three mirror units (I_P/8 each) against five PTAT sink units (I_PTAT/4
* each), so DL falls once one sink unit carries 3/5 of one mirror unit. A
* running core gives 0.79 at ss_cold, 1.04 at tt and 1.24 at ff_hot. The
* ratio falls as the core runs out of headroom, and N stops reading low
* below about 0.5 at ss_cold.
XDM_1  DL    PG    VDD   VDD sg13_lv_pmos w=1u    l=20u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XDM_2  DL    PG    VDD   VDD sg13_lv_pmos w=1u    l=20u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XDM_3  DL    PG    VDD   VDD sg13_lv_pmos w=1u    l=20u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XDS_1  DL    NG    VSS   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XDS_2  DL    NG    VSS   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XDS_3  DL    NG    VSS   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XDS_4  DL    NG    VSS   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XDS_5  DL    NG    VSS   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
* gate capacitor to VDD lifts DL with a fast supply ramp
XCDL   VDD   DL    VDD   VDD sg13_lv_pmos w=2u    l=2u   as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Start detector
* ------------------------------------------------------------------------------
* One mirror unit against three sink units, so DS falls at a third. The
* core's ringing after a fast ramp stays above that ratio, and a core that
* falls back onto its resistors drops below it.
XSM    DS    PG    VDD   VDD sg13_lv_pmos w=1u    l=20u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XSS_1  DS    NG    VSS   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XSS_2  DS    NG    VSS   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XSS_3  DS    NG    VSS   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCDS   VDD   DS    VDD   VDD sg13_lv_pmos w=2u    l=2u   as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Settle timer
* ------------------------------------------------------------------------------
* T is held at VSS until DS falls, then charged through a mirror unit and a
* PMOS chain in series. The chain's current rises with supply, so the wait
* is longer near the trip, where the core restarts later after a fast ramp.
* The mirror unit stalls the timer in a dead core whose leakage passes DS.

* reset, long against its leakage at 85 C; a stack of two left a node
* between them that only leakage defines, and the operating point at 0.9 V
* and ss_cold stalled in gmin stepping
XTR    T     DS    VSS   VSS sg13_lv_nmos w=0.3u  l=8u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u

* charge path
XTM    TC0   PG    VDD   VDD sg13_lv_pmos w=1u    l=20u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XTC1   TC1   VSS   TC0   VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTC2   TC2   VSS   TC1   VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTC3   TC3   VSS   TC2   VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTC4   TC4   VSS   TC3   VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTC5   TC5   VSS   TC4   VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTC6   TC6   VSS   TC5   VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTC7   TC7   VSS   TC6   VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTC8   T     VSS   TC7   VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* MIM to VSS. A gate capacitor to VDD lifts T on a slow ramp while leakage
* holds DS low, and a MOS capacitor to VSS is depleted below the threshold.
XCT    T     VSS   cap_cmim w=17u l=17u

* read near the NMOS threshold, so the wait tracks the chain's current
XTP    TD    T     VDD   VDD sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTN    TD    T     VSS   VSS sg13_lv_nmos w=1u    l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Hold, asserted while DL or TD is high
* ------------------------------------------------------------------------------
XHP1   HP    DL    VDD   VDD sg13_lv_pmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XHP2   HB    TD    HP    VDD sg13_lv_pmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XHN1   HB    DL    VSS   VSS sg13_lv_nmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XHN2   HB    TD    VSS   VSS sg13_lv_nmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XOP    HOLD  HB    VDD   VDD sg13_lv_pmos w=0.6u  l=0.5u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XON    HOLD  HB    VSS   VSS sg13_lv_nmos w=0.3u  l=0.5u as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XCH    VDD   HOLD  VDD   VDD sg13_lv_pmos w=2u    l=2u   as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* backup on NRST, for supplies too low for the buffer
XBK    NRST  HOLD  VSS   VSS sg13_lv_nmos w=4u    l=0.5u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
CWDL   DL    VSS   1f
CWDS   DS    VSS   1f
CWT    T     VSS   2f
CWHOLD HOLD  VSS   2f

.ends bor_keeper
