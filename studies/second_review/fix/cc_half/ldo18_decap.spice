* Copy of views/ldo18_decap.spice (laddroopsizer.netlist) with CC cut to its first 8 units, edited for this study, not generated
.subckt ldo18_decap VOUT GATE VSS
XCC_1 VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC_2 VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC_3 VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC_4 VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC_5 VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC_6 VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC_7 VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC_8 VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_21 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_22 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_23 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_24 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_25 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_26 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_27 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_28 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_29 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_30 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_31 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_32 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_33 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_34 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_35 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_36 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_37 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_38 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_39 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_40 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_41 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_42 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_43 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_44 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_45 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_46 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_47 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_48 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_49 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_50 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_51 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_52 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_53 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_54 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_55 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_56 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_57 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_58 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_59 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_60 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_61 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_62 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_63 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_64 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_65 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_66 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_67 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_68 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_69 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_70 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_71 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_72 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_73 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_74 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_75 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_76 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_77 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_78 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_79 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_80 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_81 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVRM_82 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ldo18_decap
