* ------------------------------------------------------------------------------
* bor_keeper.spice   low-supply detector, settle timer and hold
* ------------------------------------------------------------------------------

.subckt bor_keeper VDD VSS HOLD NRST NG

* ------------------------------------------------------------------------------
* Supply detector
* ------------------------------------------------------------------------------
* npn diode and NMOS diode, mirrored against a weak pull-up; DL high below
* about VBE + VGS. Self-heating off, because it stalls the solver near zero
* current.
XQD    VDD   VDD   E     VSS npn13G2 Nx=1 selft=0
XMD1   E     E     VSS   VSS sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD2   DL    E     VSS   VSS sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPR1   DL    VSS   PR1   VDD sg13_lv_pmos w=0.15u l=40u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPR2   PR1   VSS   VDD   VDD sg13_lv_pmos w=0.15u l=40u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
* gate capacitors to VDD hold DL and HOLD up during a fast supply ramp
XCDL   VDD   DL    VDD   VDD sg13_lv_pmos w=2u    l=2u   as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XDP    DLB   DL    VDD   VDD sg13_lv_pmos w=0.15u l=2u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDN    DLB   DL    VSS   VSS sg13_lv_nmos w=0.6u  l=0.5u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Settle timer
* ------------------------------------------------------------------------------
* T is held at VDD below the detector threshold, then discharged
XTR    T     DLB   VDD   VDD sg13_lv_pmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
* three PTAT sink units in series, a third of one unit's current
XTS1   T     NG    TS1   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XTS2   TS1   NG    TS2   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XTS3   TS2   NG    VSS   VSS sg13_lv_nmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
* gate capacitor to VDD, inverted over the last half of the discharge
XCT    VDD   T     VDD   VDD sg13_lv_pmos w=7u    l=7u   as=2.38p  ad=2.38p  ps=14.7u pd=14.7u
XTP    TD    T     VDD   VDD sg13_lv_pmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XTN    TD    T     VSS   VSS sg13_lv_nmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Hold, asserted unless supply and timer both release
* ------------------------------------------------------------------------------
XHP1   HOLD  DLB   VDD   VDD sg13_lv_pmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XHP2   HOLD  TD    VDD   VDD sg13_lv_pmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XHN1   HOLD  DLB   HN    VSS sg13_lv_nmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XHN2   HN    TD    VSS   VSS sg13_lv_nmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XCH    VDD   HOLD  VDD   VDD sg13_lv_pmos w=2u    l=2u   as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* backup on NRST, for supplies too low for the buffer
XBK    NRST  HOLD  VSS   VSS sg13_lv_nmos w=4u    l=0.5u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
CWDL   DL    VSS   1f
CWT    T     VSS   2f
CWHOLD HOLD  VSS   2f

.ends bor_keeper
