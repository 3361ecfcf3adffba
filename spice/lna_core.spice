.subckt lna_core rfin gate source tank out cascode vdd vss
* junctions: 0.29 um contacted strips shared by fingers, drain on floor((nf+1)/2) strips, source on floor((nf+2)/2)
* every mim has its top plate (c0) first and its metal3 bottom plate (c1) second

* input dc block, 10 pF, top plate on the gate
* The bottom plate's substrate capacitance lands on rfin, where the match absorbs it.
* 10 pF rather than 5 pF halves the series reactance that rb sees at 0.1 GHz, which lets rb rise.
xcdc1 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc2 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc3 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc4 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc5 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc6 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc7 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcdc8 gate rfin sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* W1 396 um at 5 mA from the first sizing front, in 150 fingers so that mb is 6 of them
* M1 and M2 are written one instance a finger, as the drawn rows extract, because the kit shifts a
* device's threshold at the corners by its total width, so one 150-finger device would not match mb.
* m1: 150 fingers of 2.64 by 0.15 um, typed by spice/fingers.py
xm1_1 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_2 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_3 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_4 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_5 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_6 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_7 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_8 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_9 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_10 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_11 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_12 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_13 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_14 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_15 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_16 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_17 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_18 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_19 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_20 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_21 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_22 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_23 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_24 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_25 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_26 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_27 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_28 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_29 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_30 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_31 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_32 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_33 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_34 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_35 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_36 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_37 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_38 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_39 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_40 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_41 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_42 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_43 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_44 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_45 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_46 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_47 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_48 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_49 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_50 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_51 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_52 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_53 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_54 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_55 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_56 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_57 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_58 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_59 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_60 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_61 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_62 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_63 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_64 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_65 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_66 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_67 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_68 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_69 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_70 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_71 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_72 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_73 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_74 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_75 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_76 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_77 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_78 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_79 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_80 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_81 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_82 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_83 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_84 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_85 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_86 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_87 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_88 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_89 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_90 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_91 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_92 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_93 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_94 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_95 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_96 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_97 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_98 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_99 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_100 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_101 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_102 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_103 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_104 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_105 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_106 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_107 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_108 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_109 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_110 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_111 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_112 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_113 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_114 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_115 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_116 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_117 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_118 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_119 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_120 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_121 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_122 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_123 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_124 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_125 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_126 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_127 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_128 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_129 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_130 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_131 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_132 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_133 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_134 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_135 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_136 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_137 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_138 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_139 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_140 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_141 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_142 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_143 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_144 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_145 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_146 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_147 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_148 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_149 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm1_150 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691

* cascode, same fingers as m1, gate on the decoupled cascode node
* m2: 150 fingers of 2.64 by 0.15 um, typed by spice/fingers.py
xm2_1 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_2 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_3 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_4 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_5 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_6 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_7 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_8 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_9 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_10 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_11 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_12 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_13 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_14 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_15 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_16 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_17 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_18 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_19 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_20 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_21 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_22 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_23 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_24 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_25 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_26 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_27 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_28 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_29 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_30 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_31 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_32 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_33 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_34 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_35 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_36 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_37 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_38 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_39 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_40 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_41 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_42 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_43 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_44 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_45 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_46 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_47 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_48 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_49 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_50 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_51 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_52 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_53 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_54 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_55 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_56 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_57 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_58 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_59 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_60 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_61 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_62 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_63 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_64 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_65 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_66 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_67 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_68 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_69 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_70 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_71 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_72 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_73 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_74 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_75 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_76 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_77 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_78 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_79 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_80 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_81 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_82 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_83 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_84 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_85 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_86 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_87 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_88 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_89 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_90 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_91 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_92 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_93 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_94 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_95 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_96 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_97 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_98 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_99 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_100 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_101 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_102 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_103 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_104 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_105 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_106 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_107 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_108 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_109 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_110 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_111 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_112 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_113 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_114 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_115 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_116 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_117 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_118 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_119 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_120 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_121 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_122 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_123 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_124 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_125 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_126 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_127 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_128 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_129 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_130 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_131 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_132 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_133 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_134 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_135 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_136 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_137 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_138 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_139 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_140 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_141 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_142 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_143 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_144 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_145 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_146 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_147 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_148 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_149 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691
xm2_150 tank cascode drain vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 nf=1 ad=0.3828 as=0.3879 pd=2.93 ps=2.9691

* de-q, 900 ohm, for a loaded tank q of 3.3 at code 3 in the model bench's fit at tt (2.4 with 260 ohm)
* and 20.9 dB of gain there, under the 22 dB ceiling. A higher q narrows the response that the trim
* reads, but Ld, the cascode and the output load carry the rest of the tank's loss, so q gains little
* from a larger Rq.
xrq tank vdd vss sky130_fd_pr__res_high_po w=5.73 l=15

* output coupling, 1.5 pF, bottom plate on the tank, whose capacitance the bank trims out
xcc coupled tank sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* ro, 4 x 120 ohm
xro1 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xro2 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xro3 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83
xro4 coupled out vss sky130_fd_pr__res_high_po w=5.73 l=0.83

* rout, 1 kohm
xrout out vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13

* cascode gate decoupling, 5 pF, so that m2's gate is an ac ground well below 1/gm2 at 2.44 GHz
xccas1 cascode vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccas2 cascode vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccas3 cascode vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccas4 cascode vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* supply decoupling, 20 pF, so that the tank current closes on chip and not through the bond wires
xcsup1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsup2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsup3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcsup4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* damped decoupling, 40 pF through 10.8 ohm, about sqrt(L/C) of the two bond wires
* The plain 20 pF alone resonates with the bond wires near 0.8 GHz, where mu_load goes negative.
xcdamp1 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp2 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp3 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp4 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp5 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp6 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp7 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcdamp8 vdd damp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrdamp1 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp2 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp3 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp4 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp5 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp6 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp7 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp8 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp9 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp10 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp11 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
xrdamp12 damp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
.ends lna_core
