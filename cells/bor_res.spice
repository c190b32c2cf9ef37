* ------------------------------------------------------------------------------
* bor_res.spice     core and leg rhigh resistors, unit segments
* ------------------------------------------------------------------------------
* Written by tools/arrays.py; edit that script, not this file.

.subckt bor_res A B QB Y HB X VSS

* R1, 8 segments
XR1_1 B r1_1 VSS rhigh w=1u l=38u
XR1_2 r1_1 r1_2 VSS rhigh w=1u l=38u
XR1_3 r1_2 r1_3 VSS rhigh w=1u l=38u
XR1_4 r1_3 r1_4 VSS rhigh w=1u l=38u
XR1_5 r1_4 r1_5 VSS rhigh w=1u l=38u
XR1_6 r1_5 r1_6 VSS rhigh w=1u l=38u
XR1_7 r1_6 r1_7 VSS rhigh w=1u l=38u
XR1_8 r1_7 QB VSS rhigh w=1u l=38u

* R2A, 82 segments
XR2A_1 A r2a_1 VSS rhigh w=1u l=38u
XR2A_2 r2a_1 r2a_2 VSS rhigh w=1u l=38u
XR2A_3 r2a_2 r2a_3 VSS rhigh w=1u l=38u
XR2A_4 r2a_3 r2a_4 VSS rhigh w=1u l=38u
XR2A_5 r2a_4 r2a_5 VSS rhigh w=1u l=38u
XR2A_6 r2a_5 r2a_6 VSS rhigh w=1u l=38u
XR2A_7 r2a_6 r2a_7 VSS rhigh w=1u l=38u
XR2A_8 r2a_7 r2a_8 VSS rhigh w=1u l=38u
XR2A_9 r2a_8 r2a_9 VSS rhigh w=1u l=38u
XR2A_10 r2a_9 r2a_10 VSS rhigh w=1u l=38u
XR2A_11 r2a_10 r2a_11 VSS rhigh w=1u l=38u
XR2A_12 r2a_11 r2a_12 VSS rhigh w=1u l=38u
XR2A_13 r2a_12 r2a_13 VSS rhigh w=1u l=38u
XR2A_14 r2a_13 r2a_14 VSS rhigh w=1u l=38u
XR2A_15 r2a_14 r2a_15 VSS rhigh w=1u l=38u
XR2A_16 r2a_15 r2a_16 VSS rhigh w=1u l=38u
XR2A_17 r2a_16 r2a_17 VSS rhigh w=1u l=38u
XR2A_18 r2a_17 r2a_18 VSS rhigh w=1u l=38u
XR2A_19 r2a_18 r2a_19 VSS rhigh w=1u l=38u
XR2A_20 r2a_19 r2a_20 VSS rhigh w=1u l=38u
XR2A_21 r2a_20 r2a_21 VSS rhigh w=1u l=38u
XR2A_22 r2a_21 r2a_22 VSS rhigh w=1u l=38u
XR2A_23 r2a_22 r2a_23 VSS rhigh w=1u l=38u
XR2A_24 r2a_23 r2a_24 VSS rhigh w=1u l=38u
XR2A_25 r2a_24 r2a_25 VSS rhigh w=1u l=38u
XR2A_26 r2a_25 r2a_26 VSS rhigh w=1u l=38u
XR2A_27 r2a_26 r2a_27 VSS rhigh w=1u l=38u
XR2A_28 r2a_27 r2a_28 VSS rhigh w=1u l=38u
XR2A_29 r2a_28 r2a_29 VSS rhigh w=1u l=38u
XR2A_30 r2a_29 r2a_30 VSS rhigh w=1u l=38u
XR2A_31 r2a_30 r2a_31 VSS rhigh w=1u l=38u
XR2A_32 r2a_31 r2a_32 VSS rhigh w=1u l=38u
XR2A_33 r2a_32 r2a_33 VSS rhigh w=1u l=38u
XR2A_34 r2a_33 r2a_34 VSS rhigh w=1u l=38u
XR2A_35 r2a_34 r2a_35 VSS rhigh w=1u l=38u
XR2A_36 r2a_35 r2a_36 VSS rhigh w=1u l=38u
XR2A_37 r2a_36 r2a_37 VSS rhigh w=1u l=38u
XR2A_38 r2a_37 r2a_38 VSS rhigh w=1u l=38u
XR2A_39 r2a_38 r2a_39 VSS rhigh w=1u l=38u
XR2A_40 r2a_39 r2a_40 VSS rhigh w=1u l=38u
XR2A_41 r2a_40 r2a_41 VSS rhigh w=1u l=38u
XR2A_42 r2a_41 r2a_42 VSS rhigh w=1u l=38u
XR2A_43 r2a_42 r2a_43 VSS rhigh w=1u l=38u
XR2A_44 r2a_43 r2a_44 VSS rhigh w=1u l=38u
XR2A_45 r2a_44 r2a_45 VSS rhigh w=1u l=38u
XR2A_46 r2a_45 r2a_46 VSS rhigh w=1u l=38u
XR2A_47 r2a_46 r2a_47 VSS rhigh w=1u l=38u
XR2A_48 r2a_47 r2a_48 VSS rhigh w=1u l=38u
XR2A_49 r2a_48 r2a_49 VSS rhigh w=1u l=38u
XR2A_50 r2a_49 r2a_50 VSS rhigh w=1u l=38u
XR2A_51 r2a_50 r2a_51 VSS rhigh w=1u l=38u
XR2A_52 r2a_51 r2a_52 VSS rhigh w=1u l=38u
XR2A_53 r2a_52 r2a_53 VSS rhigh w=1u l=38u
XR2A_54 r2a_53 r2a_54 VSS rhigh w=1u l=38u
XR2A_55 r2a_54 r2a_55 VSS rhigh w=1u l=38u
XR2A_56 r2a_55 r2a_56 VSS rhigh w=1u l=38u
XR2A_57 r2a_56 r2a_57 VSS rhigh w=1u l=38u
XR2A_58 r2a_57 r2a_58 VSS rhigh w=1u l=38u
XR2A_59 r2a_58 r2a_59 VSS rhigh w=1u l=38u
XR2A_60 r2a_59 r2a_60 VSS rhigh w=1u l=38u
XR2A_61 r2a_60 r2a_61 VSS rhigh w=1u l=38u
XR2A_62 r2a_61 r2a_62 VSS rhigh w=1u l=38u
XR2A_63 r2a_62 r2a_63 VSS rhigh w=1u l=38u
XR2A_64 r2a_63 r2a_64 VSS rhigh w=1u l=38u
XR2A_65 r2a_64 r2a_65 VSS rhigh w=1u l=38u
XR2A_66 r2a_65 r2a_66 VSS rhigh w=1u l=38u
XR2A_67 r2a_66 r2a_67 VSS rhigh w=1u l=38u
XR2A_68 r2a_67 r2a_68 VSS rhigh w=1u l=38u
XR2A_69 r2a_68 r2a_69 VSS rhigh w=1u l=38u
XR2A_70 r2a_69 r2a_70 VSS rhigh w=1u l=38u
XR2A_71 r2a_70 r2a_71 VSS rhigh w=1u l=38u
XR2A_72 r2a_71 r2a_72 VSS rhigh w=1u l=38u
XR2A_73 r2a_72 r2a_73 VSS rhigh w=1u l=38u
XR2A_74 r2a_73 r2a_74 VSS rhigh w=1u l=38u
XR2A_75 r2a_74 r2a_75 VSS rhigh w=1u l=38u
XR2A_76 r2a_75 r2a_76 VSS rhigh w=1u l=38u
XR2A_77 r2a_76 r2a_77 VSS rhigh w=1u l=38u
XR2A_78 r2a_77 r2a_78 VSS rhigh w=1u l=38u
XR2A_79 r2a_78 r2a_79 VSS rhigh w=1u l=38u
XR2A_80 r2a_79 r2a_80 VSS rhigh w=1u l=38u
XR2A_81 r2a_80 r2a_81 VSS rhigh w=1u l=38u
XR2A_82 r2a_81 VSS VSS rhigh w=1u l=38u

* R2B, 82 segments
XR2B_1 B r2b_1 VSS rhigh w=1u l=38u
XR2B_2 r2b_1 r2b_2 VSS rhigh w=1u l=38u
XR2B_3 r2b_2 r2b_3 VSS rhigh w=1u l=38u
XR2B_4 r2b_3 r2b_4 VSS rhigh w=1u l=38u
XR2B_5 r2b_4 r2b_5 VSS rhigh w=1u l=38u
XR2B_6 r2b_5 r2b_6 VSS rhigh w=1u l=38u
XR2B_7 r2b_6 r2b_7 VSS rhigh w=1u l=38u
XR2B_8 r2b_7 r2b_8 VSS rhigh w=1u l=38u
XR2B_9 r2b_8 r2b_9 VSS rhigh w=1u l=38u
XR2B_10 r2b_9 r2b_10 VSS rhigh w=1u l=38u
XR2B_11 r2b_10 r2b_11 VSS rhigh w=1u l=38u
XR2B_12 r2b_11 r2b_12 VSS rhigh w=1u l=38u
XR2B_13 r2b_12 r2b_13 VSS rhigh w=1u l=38u
XR2B_14 r2b_13 r2b_14 VSS rhigh w=1u l=38u
XR2B_15 r2b_14 r2b_15 VSS rhigh w=1u l=38u
XR2B_16 r2b_15 r2b_16 VSS rhigh w=1u l=38u
XR2B_17 r2b_16 r2b_17 VSS rhigh w=1u l=38u
XR2B_18 r2b_17 r2b_18 VSS rhigh w=1u l=38u
XR2B_19 r2b_18 r2b_19 VSS rhigh w=1u l=38u
XR2B_20 r2b_19 r2b_20 VSS rhigh w=1u l=38u
XR2B_21 r2b_20 r2b_21 VSS rhigh w=1u l=38u
XR2B_22 r2b_21 r2b_22 VSS rhigh w=1u l=38u
XR2B_23 r2b_22 r2b_23 VSS rhigh w=1u l=38u
XR2B_24 r2b_23 r2b_24 VSS rhigh w=1u l=38u
XR2B_25 r2b_24 r2b_25 VSS rhigh w=1u l=38u
XR2B_26 r2b_25 r2b_26 VSS rhigh w=1u l=38u
XR2B_27 r2b_26 r2b_27 VSS rhigh w=1u l=38u
XR2B_28 r2b_27 r2b_28 VSS rhigh w=1u l=38u
XR2B_29 r2b_28 r2b_29 VSS rhigh w=1u l=38u
XR2B_30 r2b_29 r2b_30 VSS rhigh w=1u l=38u
XR2B_31 r2b_30 r2b_31 VSS rhigh w=1u l=38u
XR2B_32 r2b_31 r2b_32 VSS rhigh w=1u l=38u
XR2B_33 r2b_32 r2b_33 VSS rhigh w=1u l=38u
XR2B_34 r2b_33 r2b_34 VSS rhigh w=1u l=38u
XR2B_35 r2b_34 r2b_35 VSS rhigh w=1u l=38u
XR2B_36 r2b_35 r2b_36 VSS rhigh w=1u l=38u
XR2B_37 r2b_36 r2b_37 VSS rhigh w=1u l=38u
XR2B_38 r2b_37 r2b_38 VSS rhigh w=1u l=38u
XR2B_39 r2b_38 r2b_39 VSS rhigh w=1u l=38u
XR2B_40 r2b_39 r2b_40 VSS rhigh w=1u l=38u
XR2B_41 r2b_40 r2b_41 VSS rhigh w=1u l=38u
XR2B_42 r2b_41 r2b_42 VSS rhigh w=1u l=38u
XR2B_43 r2b_42 r2b_43 VSS rhigh w=1u l=38u
XR2B_44 r2b_43 r2b_44 VSS rhigh w=1u l=38u
XR2B_45 r2b_44 r2b_45 VSS rhigh w=1u l=38u
XR2B_46 r2b_45 r2b_46 VSS rhigh w=1u l=38u
XR2B_47 r2b_46 r2b_47 VSS rhigh w=1u l=38u
XR2B_48 r2b_47 r2b_48 VSS rhigh w=1u l=38u
XR2B_49 r2b_48 r2b_49 VSS rhigh w=1u l=38u
XR2B_50 r2b_49 r2b_50 VSS rhigh w=1u l=38u
XR2B_51 r2b_50 r2b_51 VSS rhigh w=1u l=38u
XR2B_52 r2b_51 r2b_52 VSS rhigh w=1u l=38u
XR2B_53 r2b_52 r2b_53 VSS rhigh w=1u l=38u
XR2B_54 r2b_53 r2b_54 VSS rhigh w=1u l=38u
XR2B_55 r2b_54 r2b_55 VSS rhigh w=1u l=38u
XR2B_56 r2b_55 r2b_56 VSS rhigh w=1u l=38u
XR2B_57 r2b_56 r2b_57 VSS rhigh w=1u l=38u
XR2B_58 r2b_57 r2b_58 VSS rhigh w=1u l=38u
XR2B_59 r2b_58 r2b_59 VSS rhigh w=1u l=38u
XR2B_60 r2b_59 r2b_60 VSS rhigh w=1u l=38u
XR2B_61 r2b_60 r2b_61 VSS rhigh w=1u l=38u
XR2B_62 r2b_61 r2b_62 VSS rhigh w=1u l=38u
XR2B_63 r2b_62 r2b_63 VSS rhigh w=1u l=38u
XR2B_64 r2b_63 r2b_64 VSS rhigh w=1u l=38u
XR2B_65 r2b_64 r2b_65 VSS rhigh w=1u l=38u
XR2B_66 r2b_65 r2b_66 VSS rhigh w=1u l=38u
XR2B_67 r2b_66 r2b_67 VSS rhigh w=1u l=38u
XR2B_68 r2b_67 r2b_68 VSS rhigh w=1u l=38u
XR2B_69 r2b_68 r2b_69 VSS rhigh w=1u l=38u
XR2B_70 r2b_69 r2b_70 VSS rhigh w=1u l=38u
XR2B_71 r2b_70 r2b_71 VSS rhigh w=1u l=38u
XR2B_72 r2b_71 r2b_72 VSS rhigh w=1u l=38u
XR2B_73 r2b_72 r2b_73 VSS rhigh w=1u l=38u
XR2B_74 r2b_73 r2b_74 VSS rhigh w=1u l=38u
XR2B_75 r2b_74 r2b_75 VSS rhigh w=1u l=38u
XR2B_76 r2b_75 r2b_76 VSS rhigh w=1u l=38u
XR2B_77 r2b_76 r2b_77 VSS rhigh w=1u l=38u
XR2B_78 r2b_77 r2b_78 VSS rhigh w=1u l=38u
XR2B_79 r2b_78 r2b_79 VSS rhigh w=1u l=38u
XR2B_80 r2b_79 r2b_80 VSS rhigh w=1u l=38u
XR2B_81 r2b_80 r2b_81 VSS rhigh w=1u l=38u
XR2B_82 r2b_81 VSS VSS rhigh w=1u l=38u

* R2C, 82 segments
XR2C_1 Y r2c_1 VSS rhigh w=1u l=38u
XR2C_2 r2c_1 r2c_2 VSS rhigh w=1u l=38u
XR2C_3 r2c_2 r2c_3 VSS rhigh w=1u l=38u
XR2C_4 r2c_3 r2c_4 VSS rhigh w=1u l=38u
XR2C_5 r2c_4 r2c_5 VSS rhigh w=1u l=38u
XR2C_6 r2c_5 r2c_6 VSS rhigh w=1u l=38u
XR2C_7 r2c_6 r2c_7 VSS rhigh w=1u l=38u
XR2C_8 r2c_7 r2c_8 VSS rhigh w=1u l=38u
XR2C_9 r2c_8 r2c_9 VSS rhigh w=1u l=38u
XR2C_10 r2c_9 r2c_10 VSS rhigh w=1u l=38u
XR2C_11 r2c_10 r2c_11 VSS rhigh w=1u l=38u
XR2C_12 r2c_11 r2c_12 VSS rhigh w=1u l=38u
XR2C_13 r2c_12 r2c_13 VSS rhigh w=1u l=38u
XR2C_14 r2c_13 r2c_14 VSS rhigh w=1u l=38u
XR2C_15 r2c_14 r2c_15 VSS rhigh w=1u l=38u
XR2C_16 r2c_15 r2c_16 VSS rhigh w=1u l=38u
XR2C_17 r2c_16 r2c_17 VSS rhigh w=1u l=38u
XR2C_18 r2c_17 r2c_18 VSS rhigh w=1u l=38u
XR2C_19 r2c_18 r2c_19 VSS rhigh w=1u l=38u
XR2C_20 r2c_19 r2c_20 VSS rhigh w=1u l=38u
XR2C_21 r2c_20 r2c_21 VSS rhigh w=1u l=38u
XR2C_22 r2c_21 r2c_22 VSS rhigh w=1u l=38u
XR2C_23 r2c_22 r2c_23 VSS rhigh w=1u l=38u
XR2C_24 r2c_23 r2c_24 VSS rhigh w=1u l=38u
XR2C_25 r2c_24 r2c_25 VSS rhigh w=1u l=38u
XR2C_26 r2c_25 r2c_26 VSS rhigh w=1u l=38u
XR2C_27 r2c_26 r2c_27 VSS rhigh w=1u l=38u
XR2C_28 r2c_27 r2c_28 VSS rhigh w=1u l=38u
XR2C_29 r2c_28 r2c_29 VSS rhigh w=1u l=38u
XR2C_30 r2c_29 r2c_30 VSS rhigh w=1u l=38u
XR2C_31 r2c_30 r2c_31 VSS rhigh w=1u l=38u
XR2C_32 r2c_31 r2c_32 VSS rhigh w=1u l=38u
XR2C_33 r2c_32 r2c_33 VSS rhigh w=1u l=38u
XR2C_34 r2c_33 r2c_34 VSS rhigh w=1u l=38u
XR2C_35 r2c_34 r2c_35 VSS rhigh w=1u l=38u
XR2C_36 r2c_35 r2c_36 VSS rhigh w=1u l=38u
XR2C_37 r2c_36 r2c_37 VSS rhigh w=1u l=38u
XR2C_38 r2c_37 r2c_38 VSS rhigh w=1u l=38u
XR2C_39 r2c_38 r2c_39 VSS rhigh w=1u l=38u
XR2C_40 r2c_39 r2c_40 VSS rhigh w=1u l=38u
XR2C_41 r2c_40 r2c_41 VSS rhigh w=1u l=38u
XR2C_42 r2c_41 r2c_42 VSS rhigh w=1u l=38u
XR2C_43 r2c_42 r2c_43 VSS rhigh w=1u l=38u
XR2C_44 r2c_43 r2c_44 VSS rhigh w=1u l=38u
XR2C_45 r2c_44 r2c_45 VSS rhigh w=1u l=38u
XR2C_46 r2c_45 r2c_46 VSS rhigh w=1u l=38u
XR2C_47 r2c_46 r2c_47 VSS rhigh w=1u l=38u
XR2C_48 r2c_47 r2c_48 VSS rhigh w=1u l=38u
XR2C_49 r2c_48 r2c_49 VSS rhigh w=1u l=38u
XR2C_50 r2c_49 r2c_50 VSS rhigh w=1u l=38u
XR2C_51 r2c_50 r2c_51 VSS rhigh w=1u l=38u
XR2C_52 r2c_51 r2c_52 VSS rhigh w=1u l=38u
XR2C_53 r2c_52 r2c_53 VSS rhigh w=1u l=38u
XR2C_54 r2c_53 r2c_54 VSS rhigh w=1u l=38u
XR2C_55 r2c_54 r2c_55 VSS rhigh w=1u l=38u
XR2C_56 r2c_55 r2c_56 VSS rhigh w=1u l=38u
XR2C_57 r2c_56 r2c_57 VSS rhigh w=1u l=38u
XR2C_58 r2c_57 r2c_58 VSS rhigh w=1u l=38u
XR2C_59 r2c_58 r2c_59 VSS rhigh w=1u l=38u
XR2C_60 r2c_59 r2c_60 VSS rhigh w=1u l=38u
XR2C_61 r2c_60 r2c_61 VSS rhigh w=1u l=38u
XR2C_62 r2c_61 r2c_62 VSS rhigh w=1u l=38u
XR2C_63 r2c_62 r2c_63 VSS rhigh w=1u l=38u
XR2C_64 r2c_63 r2c_64 VSS rhigh w=1u l=38u
XR2C_65 r2c_64 r2c_65 VSS rhigh w=1u l=38u
XR2C_66 r2c_65 r2c_66 VSS rhigh w=1u l=38u
XR2C_67 r2c_66 r2c_67 VSS rhigh w=1u l=38u
XR2C_68 r2c_67 r2c_68 VSS rhigh w=1u l=38u
XR2C_69 r2c_68 r2c_69 VSS rhigh w=1u l=38u
XR2C_70 r2c_69 r2c_70 VSS rhigh w=1u l=38u
XR2C_71 r2c_70 r2c_71 VSS rhigh w=1u l=38u
XR2C_72 r2c_71 r2c_72 VSS rhigh w=1u l=38u
XR2C_73 r2c_72 r2c_73 VSS rhigh w=1u l=38u
XR2C_74 r2c_73 r2c_74 VSS rhigh w=1u l=38u
XR2C_75 r2c_74 r2c_75 VSS rhigh w=1u l=38u
XR2C_76 r2c_75 r2c_76 VSS rhigh w=1u l=38u
XR2C_77 r2c_76 r2c_77 VSS rhigh w=1u l=38u
XR2C_78 r2c_77 r2c_78 VSS rhigh w=1u l=38u
XR2C_79 r2c_78 r2c_79 VSS rhigh w=1u l=38u
XR2C_80 r2c_79 r2c_80 VSS rhigh w=1u l=38u
XR2C_81 r2c_80 r2c_81 VSS rhigh w=1u l=38u
XR2C_82 r2c_81 VSS VSS rhigh w=1u l=38u

* RL, 19 segments
XRL_1 HB rl_1 VSS rhigh w=1u l=38u
XRL_2 rl_1 rl_2 VSS rhigh w=1u l=38u
XRL_3 rl_2 rl_3 VSS rhigh w=1u l=38u
XRL_4 rl_3 rl_4 VSS rhigh w=1u l=38u
XRL_5 rl_4 rl_5 VSS rhigh w=1u l=38u
XRL_6 rl_5 rl_6 VSS rhigh w=1u l=38u
XRL_7 rl_6 rl_7 VSS rhigh w=1u l=38u
XRL_8 rl_7 rl_8 VSS rhigh w=1u l=38u
XRL_9 rl_8 rl_9 VSS rhigh w=1u l=38u
XRL_10 rl_9 rl_10 VSS rhigh w=1u l=38u
XRL_11 rl_10 rl_11 VSS rhigh w=1u l=38u
XRL_12 rl_11 rl_12 VSS rhigh w=1u l=38u
XRL_13 rl_12 rl_13 VSS rhigh w=1u l=38u
XRL_14 rl_13 rl_14 VSS rhigh w=1u l=38u
XRL_15 rl_14 rl_15 VSS rhigh w=1u l=38u
XRL_16 rl_15 rl_16 VSS rhigh w=1u l=38u
XRL_17 rl_16 rl_17 VSS rhigh w=1u l=38u
XRL_18 rl_17 rl_18 VSS rhigh w=1u l=38u
XRL_19 rl_18 X VSS rhigh w=1u l=38u

.ends bor_res
