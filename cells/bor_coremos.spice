* ------------------------------------------------------------------------------
* bor_coremos.spice  core amplifiers, mirrors, decision node, start-up
* ------------------------------------------------------------------------------

.subckt bor_coremos VDD VSS A B Y X N RS PGA PG NGA NG G3A G3

* ------------------------------------------------------------------------------
* PMOS mirror on PG
* ------------------------------------------------------------------------------
* unit w=1u l=20u, about 30 nA at tt 27 C; moderate inversion for matching

* P1 into A
XP1_1 A PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1_2 A PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1_3 A PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1_4 A PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1_5 A PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1_6 A PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1_7 A PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1_8 A PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* P2 into B
XP2_1 B PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_2 B PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_3 B PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_4 B PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_5 B PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_6 B PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_7 B PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_8 B PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* P3 into Y, matched to P2
XP3_1 Y PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_2 Y PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_3 Y PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_4 Y PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_5 Y PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_6 Y PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_7 Y PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_8 Y PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* amplifier tail reference
XPT_1 TB PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT_2 TB PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror gate decoupling, sets the core loop's dominant pole
XCPG VDD PG VDD VDD sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------

XTB_1 TB TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTB_2 TB TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* core amplifier tail, 150 nA
XT1_1 T1 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1_2 T1 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1_3 T1 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1_4 T1 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1_5 T1 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* extraction amplifier tail, 120 nA, for slew into the Miller capacitor
XT2_1 T2 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2_2 T2 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2_3 T2 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2_4 T2 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* conveyor amplifier tail, 120 nA, and 120 nA of slew at G3 through the
* amplifier's 1:2 output mirrors
XT3_1 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3_2 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3_3 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3_4 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Core amplifier, B non-inverting
* ------------------------------------------------------------------------------
* long inputs keep VGS up, so the inputs stay saturated at ss and 0.9 V
XA1B D1 B T1 VSS sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA1A PGA A T1 VSS sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* loads at the PG units' current density, so PGA rests at PG's level
XL1D D1 D1 VDD VDD sg13_lv_pmos w=2.5u l=20u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XL1O PGA D1 VDD VDD sg13_lv_pmos w=2.5u l=20u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ------------------------------------------------------------------------------
* PTAT extraction, Y held at B
* ------------------------------------------------------------------------------
* Symmetric OTA, so NG can swing below the input tail node. A plain 5T
* output stops at about VB - VGS, above the sink's gate at cold. Short
* mirrors keep their poles well above the loop's unity-gain frequency.
XA2B D2B B T2 VSS sg13_lv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA2Y D2Y Y T2 VSS sg13_lv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2B D2B D2B VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2Y D2Y D2Y VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2S NGA D2Y VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2T D2T D2B VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2D D2T D2T VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2O NGA D2T VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror gates decoupled to VDD
XC2Y VDD D2Y VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC2B VDD D2B VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller capacitor across the sink splits the NG and Y poles. Accumulation,
* as Y sits above NG at every corner. The series resistor, above 1/gm of
* the sink, moves the Miller zero into the left half-plane. With the sink
* cascoded the zero must sit lower, so l=500u, about 1.4 Mohm.
XCC2 NZ Y NZ NZ sg13_lv_pmos w=24u l=20u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XRZ NG NZ VSS rhigh w=0.5u l=500u

* clamps Y to B while the sink is still off at start-up, so Y need not
* slew down through the Miller capacitor; off once Y sits at B
XYC Y Y B VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Sink at Y, carries dVBE/R1. Each sink unit has its own cascode unit, and
* XMS and XMN share the cascode line VCN, so YD and ND sit at one level.
XMS_1  YD    NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XMS_2  YD    NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XMS_3  YD    NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XMSC_1 Y     VCN   YD    VSS sg13_lv_nmos w=1u    l=4u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMSC_2 Y     VCN   YD    VSS sg13_lv_nmos w=1u    l=4u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMSC_3 Y     VCN   YD    VSS sg13_lv_nmos w=1u    l=4u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Decision node
* ------------------------------------------------------------------------------

* PTAT sink into N, c = 5/3
XMN_1  ND    NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XMN_2  ND    NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XMN_3  ND    NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XMN_4  ND    NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XMN_5  ND    NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XMNC_1 N     VCN   ND    VSS sg13_lv_nmos w=1u    l=4u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNC_2 N     VCN   ND    VSS sg13_lv_nmos w=1u    l=4u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNC_3 N     VCN   ND    VSS sg13_lv_nmos w=1u    l=4u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNC_4 N     VCN   ND    VSS sg13_lv_nmos w=1u    l=4u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNC_5 N     VCN   ND    VSS sg13_lv_nmos w=1u    l=4u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* leg copy into N, k = 1/2, PL and PN cascoded from VCP
XPL    PD    PLG   VDD   VDD sg13_lv_pmos w=1.5u  l=16u  as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XPLC   PLG   VCP   PD    VDD sg13_lv_pmos w=4u    l=4u   as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XPN    PE    PLG   VDD   VDD sg13_lv_pmos w=1.5u  l=16u  as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XPNC   N     VCP   PE    VDD sg13_lv_pmos w=4u    l=4u   as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

* restorer reference RS, a replica of the cascoded sink's drain
XRS_1  RS    NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XRS_2  RS    NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XRSC_1 VDD   VCN   RS    VSS sg13_lv_nmos w=1u    l=4u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XRSC_2 VDD   VCN   RS    VSS sg13_lv_nmos w=1u    l=4u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
XCNP   VCN   PG    VDD   VDD sg13_lv_pmos w=1u    l=20u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XCN    VCN   VCN   VSS   VSS sg13_lv_nmos w=0.15u l=80u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCPN   VCP   NG    VSS   VSS sg13_lv_nmos w=0.6u  l=100u as=0.2p   ad=0.2p   ps=1.88u pd=1.88u
XCP    VCP   VCP   VDD   VDD sg13_lv_pmos w=0.3u  l=20u  as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
* VCN decoupled to VSS, so that the conveyor cascode's gate does not follow
* XD and couple the conveyor loop into the sinks. Accumulation, well on VSS.
XCVN   VSS   VCN   VSS   VSS sg13_lv_pmos w=10u   l=10u  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Leg conveyor, X held at A
* ------------------------------------------------------------------------------
* Symmetric OTA with a 1:2 output, so that G3 swings to within a saturation
* voltage of either rail: XMC's gate sits below a 5T stage's tail node at
* ss_cold and above its load's reach at ff_hot.
XA3X   D3X   X     T3    VSS sg13_lv_nmos w=2u    l=40u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XA3A   D3A   A     T3    VSS sg13_lv_nmos w=2u    l=40u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XL3X   D3X   D3X   VDD   VDD sg13_lv_pmos w=1u    l=10u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XL3A   D3A   D3A   VDD   VDD sg13_lv_pmos w=1u    l=10u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XL3S_1 G3A   D3X   VDD   VDD sg13_lv_pmos w=1u    l=10u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XL3S_2 G3A   D3X   VDD   VDD sg13_lv_pmos w=1u    l=10u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XL3T   D3T   D3A   VDD   VDD sg13_lv_pmos w=1u    l=10u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XN3D   D3T   D3T   VSS   VSS sg13_lv_nmos w=0.5u  l=10u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XN3O_1 G3A   D3T   VSS   VSS sg13_lv_nmos w=0.5u  l=10u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XN3O_2 G3A   D3T   VSS   VSS sg13_lv_nmos w=0.5u  l=10u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* XMC carries the whole leg and XMK half of it. The common-gate pair on VCN
* holds XD and KD at one level, whatever X and PLG do.
XMC_1  XD    G3    VSS   VSS sg13_lv_nmos w=2u    l=30u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMC_2  XD    G3    VSS   VSS sg13_lv_nmos w=2u    l=30u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMCC_1 X     VCN   XD    VSS sg13_lv_nmos w=4u    l=4u   as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XMCC_2 X     VCN   XD    VSS sg13_lv_nmos w=4u    l=4u   as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XMK_1  KD    G3    VSS   VSS sg13_lv_nmos w=2u    l=30u  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMKC_1 PLG   VCN   KD    VSS sg13_lv_nmos w=4u    l=4u   as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
* Miller capacitor from X to G3 through a zero resistor, as in the
* extraction loop. Accumulation, as X sits above G3 at every corner.
XCC3   NZ3   X     NZ3   NZ3 sg13_lv_pmos w=24u   l=24u  as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XRZ3   G3    NZ3   VSS rhigh w=0.5u l=100u
* Supply feed-forward. A step of VDD changes the leg current at once, and
* these capacitors move G3 and PLG by about their DC share of the step, so
* that the copy into N follows before the conveyor and the PL diode settle.
* G3's is a PMOS in accumulation with its well on G3. PLG's is a PMOS in
* inversion with its well on PLG. Its gate leaks about 0.3 nA at ff_hot,
* which PL adds to the leg copy; an NMOS there leaks three times as much.
XCF3   G3    VDD   G3    G3  sg13_lv_pmos w=8u    l=8u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XCFP   PLG   VSS   PLG   PLG sg13_lv_pmos w=4u    l=4u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* weak diode to X, kept for the operating point
XGD    G3    G3    X     VSS sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* D stays high until the PTAT sink beats the weak pull-up, at about half
* the nominal PTAT current; a core running on its resistors never gets there
XSU1 D VSS su_1 VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU2 su_1 VSS su_2 VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU3 su_2 VSS su_3 VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU4 su_3 VSS su_4 VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU5 su_4 VSS su_5 VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU6 su_5 VSS su_6 VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU7 su_6 VSS su_7 VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSU8 su_7 VSS VDD VDD sg13_lv_pmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSD_1 D NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSD_2 D NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gate capacitor to VDD lifts D with a fast supply ramp
XCD VDD D VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* D buffered, so that the kick's long gates do not load D against its
* gate capacitor on a fast ramp
XDI_P DI D VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XDI_N DI D VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XDK_P DK DI VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XDK_N DK DI VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* Kick on PG while D is high, four long NMOS in series. About 110 nA at tt,
* 130 nA at ss_cold and 80 nA at ff_hot with its gates at 1.2 V, below what the core
* amplifier can source, so the kick cannot run the mirror far past its
* operating point.
XSI_1 PGA DK si_1 VSS sg13_lv_nmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSI_2 si_1 DK si_2 VSS sg13_lv_nmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSI_3 si_2 DK si_3 VSS sg13_lv_nmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSI_4 si_3 DK VSS VSS sg13_lv_nmos w=0.15u l=50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* holds the conveyor off until the core runs, so a dead core cannot lift N
XSC G3 D VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends bor_coremos
