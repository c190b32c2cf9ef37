* ------------------------------------------------------------------------------
* bor_coremos.spice  core amplifiers, mirrors, decision node, start-up
* ------------------------------------------------------------------------------

.subckt bor_coremos VDD VSS A B Y X N PGA PG NGA NG G3A G3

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

* copy of I_P into N, j = 3/8, sets the trip level
XPJ_1 N PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPJ_2 N PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPJ_3 N PG VDD VDD sg13_lv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* conveyor amplifier tail, 240 nA; after a step G3 slews at the pace of N
* and the amplifier gets its current only from X falling below A, which
* costs leg current, so this tail sets how fast N can fall
XT3_1 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3_2 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3_3 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3_4 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3_5 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3_6 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3_7 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3_8 T3 TB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Core amplifier, B non-inverting
* ------------------------------------------------------------------------------
* long inputs keep VGS up, so the inputs stay saturated at ss and 0.9 V
XA1B D1 B T1 VSS sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA1A PGA A T1 VSS sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wide loads keep VSG low for headroom
XL1D D1 D1 VDD VDD sg13_lv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XL1O PGA D1 VDD VDD sg13_lv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.7u pd=40.7u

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
* the sink, moves the Miller zero into the left half-plane. w=24u holds
* 45 deg at ss_cold and 1.32 V against the drawn leaf's 159 fF on NG.
XCC2 NZ Y NZ NZ sg13_lv_pmos w=24u l=20u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XRZ NG NZ VSS rhigh w=0.5u l=170u

* clamps Y to B while the sink is still off at start-up, so Y need not
* slew down through the Miller capacitor; off once Y sits at B
XYC Y Y B VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink, carries dVBE/R1
XMS_1 Y NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS_2 Y NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS_3 Y NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS_4 Y NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PTAT sink into N, c = 7
XMN_1 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_2 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_3 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_4 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_5 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_6 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_7 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_8 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_9 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_10 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_11 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_12 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_13 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_14 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_15 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_16 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_17 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_18 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_19 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_20 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_21 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_22 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_23 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_24 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_25 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_26 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_27 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_28 N NG VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Leg conveyor, X held at A
* ------------------------------------------------------------------------------
XA3X D3 X T3 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA3A G3A A T3 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL3D D3 D3 VDD VDD sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3O G3A D3 VDD VDD sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NMOS with its source on N: a PMOS here would need a gate below the
* amplifier's output range
XMC X G3 N VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Above the trip the amplifier drives G3 toward VDD, and the clamp holds it
* about a VSG above X. It sinks into VSS, not into X: an NMOS diode from G3
* to X fed the amplifier's full output into the leg and on into N, which
* held N up for about 0.5 us after a step.
XGC VSS X G3 VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak diode to X, kept only for the operating point: without it the solver
* lands on the dead core at ff_hot and fails in the R2 chain
XGD G3 G3 X VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
