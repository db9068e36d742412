.subckt st_frontend VDD VSS PGATE VA VB VEL VER
X0 net_2_5_98 net_204_6_81 VSS sky130_fd_pr__res_high_po_0p35 l=200
X1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=25.52 ps=188.75999 w=4 l=20
X2 net_67_58_52 PGATE net_47_29_52 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X3 s1_1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0 ps=0 w=4 l=20
X5 net_2_2_66 net_204_3_49 VSS sky130_fd_pr__res_high_po_0p35 l=200
X6 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
X7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 net_47_29_100 PGATE net_27_100 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X9 net_2_5_98 net_204_5_15 VSS sky130_fd_pr__res_high_po_0p35 l=200
X10 VB PGATE net_67_58_82 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X12 net_47_29_76 PGATE net_27_76 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=20
X14 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X15 net_27_46 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X16 s7_3 PGATE s7_2 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X17 net_47_29_94 PGATE net_27_94 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0 ps=0 w=4 l=20
X19 net_27_82 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X20 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X21 VER PGATE net_67_58_40 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X22 VSS VSS VER sky130_fd_pr__pnp_05v5_W3p40L3p40
X23 net_2_2_66 net_204_1_83 VSS sky130_fd_pr__res_high_po_0p35 l=200
X24 net_67_58_88 PGATE net_47_29_88 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X25 net_2_4_32 net_204_5_15 VSS sky130_fd_pr__res_high_po_0p35 l=200
X26 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X27 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X28 VSS net_204_1_83 VSS sky130_fd_pr__res_high_po_0p35 l=200
X29 net_47_29_46 PGATE net_27_46 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X30 VSS VSS VER sky130_fd_pr__pnp_05v5_W3p40L3p40
X31 VSS VSS VEL sky130_fd_pr__pnp_05v5_W3p40L3p40
X32 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0 ps=0 w=4 l=20
X34 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X35 e1 net_163_49_40 VSS sky130_fd_pr__res_high_po_0p35 l=20
X36 VER PGATE net_67_58_52 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X37 net_67_58_46 PGATE net_47_29_46 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X38 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=200
X39 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=200
X40 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=18
X41 VSS VSS VER sky130_fd_pr__pnp_05v5_W3p40L3p40
X42 net_27_52 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X43 s1_2 PGATE s1_1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X44 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X45 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X46 VEL PGATE s7_3 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X47 net_27_34 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X48 net_67_58_58 PGATE net_47_29_58 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X49 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0 ps=0 w=4 l=20
X50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0 ps=0 w=4 l=20
X51 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X52 VER PGATE net_67_58_88 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X53 net_162_66_62 net_161_83_40 VSS sky130_fd_pr__res_high_po_0p35 l=20
X54 net_47_29_82 PGATE net_27_82 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X55 s7_1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X56 VSS b2 VB sky130_fd_pr__pnp_05v5_W3p40L3p40
X57 VSS b2 VB sky130_fd_pr__pnp_05v5_W3p40L3p40
X58 net_67_58_100 PGATE net_47_29_100 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X59 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=18
X60 net_47_29_34 PGATE net_27_34 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X61 net_67_58_76 PGATE net_47_29_76 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X62 net_27_88 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X63 VB PGATE net_67_58_46 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X64 net_2_9_3 net_204_10_13 VSS sky130_fd_pr__res_high_po_0p35 l=200
X65 VSS b2 VB sky130_fd_pr__pnp_05v5_W3p40L3p40
X66 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X67 net_67_58_94 PGATE net_47_29_94 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X68 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
X69 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X70 net_67_58_34 PGATE net_47_29_34 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X71 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X72 VB PGATE net_67_58_58 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X73 net_47_29_52 PGATE net_27_52 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X74 net_2_7_64 net_204_6_81 VSS sky130_fd_pr__res_high_po_0p35 l=200
X75 VB net_204_10_13 VSS sky130_fd_pr__res_high_po_0p35 l=200
X76 net_27_58 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X77 VB PGATE net_67_58_100 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X78 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X79 VER PGATE net_67_58_76 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X80 VSS VSS VEL sky130_fd_pr__pnp_05v5_W3p40L3p40
X81 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X82 VSS VSS VER sky130_fd_pr__pnp_05v5_W3p40L3p40
X83 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X84 s1_3 PGATE s1_2 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X85 VB PGATE net_67_58_34 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X86 s7_2 PGATE s7_1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X87 net_27_100 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X88 VER PGATE net_67_58_94 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X89 net_27_40 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X90 net_27_76 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X91 net_47_29_88 PGATE net_27_88 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X92 net_2_9_3 net_204_8_47 VSS sky130_fd_pr__res_high_po_0p35 l=200
X93 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0 ps=0 w=4 l=20
X94 net_67_58_82 PGATE net_47_29_82 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X95 net_27_94 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X96 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X97 VSS VSS VEL sky130_fd_pr__pnp_05v5_W3p40L3p40
X98 net_162_66_62 net_163_49_40 VSS sky130_fd_pr__res_high_po_0p35 l=20
X99 net_2_7_64 net_204_8_47 VSS sky130_fd_pr__res_high_po_0p35 l=200
X100 VSS VSS VEL sky130_fd_pr__pnp_05v5_W3p40L3p40
X101 net_47_29_40 PGATE net_27_40 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X102 b2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=18
X103 VSS b2 VB sky130_fd_pr__pnp_05v5_W3p40L3p40
X104 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X105 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X106 net_67_58_40 PGATE net_47_29_40 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X107 VA PGATE s1_3 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X108 VA net_161_83_40 VSS sky130_fd_pr__res_high_po_0p35 l=20
X109 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X110 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X111 net_47_29_58 PGATE net_27_58 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X112 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X113 net_2_4_32 net_204_3_49 VSS sky130_fd_pr__res_high_po_0p35 l=200
X114 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
Cw0 PGATE VA 7.8992e-16
Cw1 PGATE VB 2.03914e-15
Cw2 PGATE VDD 4.3336e-13
Cw3 PGATE VEL 3.5745e-16
Cw4 PGATE VER 1.76967e-15
Cw5 PGATE net_27_100 7.5728e-16
Cw6 PGATE net_27_34 7.5728e-16
Cw7 PGATE net_27_40 7.5728e-16
Cw8 PGATE net_27_46 7.5728e-16
Cw9 PGATE net_27_52 7.5728e-16
Cw10 PGATE net_27_58 7.5728e-16
Cw11 PGATE net_27_76 7.5728e-16
Cw12 PGATE net_27_82 7.5728e-16
Cw13 PGATE net_27_88 7.5728e-16
Cw14 PGATE net_27_94 7.5728e-16
Cw15 PGATE net_47_29_100 7.5728e-16
Cw16 PGATE net_47_29_34 7.5728e-16
Cw17 PGATE net_47_29_40 7.5728e-16
Cw18 PGATE net_47_29_46 7.5728e-16
Cw19 PGATE net_47_29_52 7.5728e-16
Cw20 PGATE net_47_29_58 7.5728e-16
Cw21 PGATE net_47_29_76 7.5728e-16
Cw22 PGATE net_47_29_82 7.5728e-16
Cw23 PGATE net_47_29_88 7.5728e-16
Cw24 PGATE net_47_29_94 7.5728e-16
Cw25 PGATE net_67_58_100 7.5728e-16
Cw26 PGATE net_67_58_34 7.5728e-16
Cw27 PGATE net_67_58_40 7.5728e-16
Cw28 PGATE net_67_58_46 7.5728e-16
Cw29 PGATE net_67_58_52 7.5728e-16
Cw30 PGATE net_67_58_58 7.5728e-16
Cw31 PGATE net_67_58_76 7.5728e-16
Cw32 PGATE net_67_58_82 7.5728e-16
Cw33 PGATE net_67_58_88 7.5728e-16
Cw34 PGATE net_67_58_94 7.5728e-16
Cw35 PGATE s1_1 7.5728e-16
Cw36 PGATE s1_2 7.5728e-16
Cw37 PGATE s1_3 7.5728e-16
Cw38 PGATE s7_1 7.5728e-16
Cw39 PGATE s7_2 7.5728e-16
Cw40 PGATE s7_3 7.5728e-16
Cw41 VA VB 7.92705e-15
Cw42 VA VDD 2.39673e-15
Cw43 VA VEL 7.698e-17
Cw44 VA VER 6.3368e-16
Cw45 VA VSS 8.99793e-15
Cw46 VA b2 5.7721e-16
Cw47 VA e1 1.14035e-15
Cw48 VA net_161_83_40 1.936e-16
Cw49 VA net_162_66_62 3.2743e-16
Cw50 VA net_163_49_40 6.98e-18
Cw51 VB VDD 6.59652e-15
Cw52 VB VEL 3.04875e-14
Cw53 VB VER 3.77984e-15
Cw54 VB VSS 1.28862e-14
Cw55 VB b2 4.72378e-15
Cw56 VB e1 2.24714e-14
Cw57 VB net_2_5_98 1.21e-18
Cw58 VB net_2_7_64 3.19e-18
Cw59 VB net_2_9_3 3.1076e-16
Cw60 VDD VEL 2.3804e-15
Cw61 VDD VER 8.499e-15
Cw62 VDD VSS 1.04191e-12
Cw63 VDD net_27_100 2.0129e-16
Cw64 VDD net_27_34 2.0129e-16
Cw65 VDD net_27_40 2.0129e-16
Cw66 VDD net_27_46 2.0129e-16
Cw67 VDD net_27_52 2.0129e-16
Cw68 VDD net_27_58 2.0129e-16
Cw69 VDD net_27_76 2.0129e-16
Cw70 VDD net_27_82 2.0129e-16
Cw71 VDD net_27_88 2.0129e-16
Cw72 VDD net_27_94 2.0129e-16
Cw73 VDD net_47_29_100 2.0129e-16
Cw74 VDD net_47_29_34 2.0129e-16
Cw75 VDD net_47_29_40 2.0129e-16
Cw76 VDD net_47_29_46 2.0129e-16
Cw77 VDD net_47_29_52 2.0129e-16
Cw78 VDD net_47_29_58 2.0129e-16
Cw79 VDD net_47_29_76 2.0129e-16
Cw80 VDD net_47_29_82 2.0129e-16
Cw81 VDD net_47_29_88 2.0129e-16
Cw82 VDD net_47_29_94 2.0129e-16
Cw83 VDD net_67_58_100 2.0129e-16
Cw84 VDD net_67_58_34 2.0129e-16
Cw85 VDD net_67_58_40 2.0129e-16
Cw86 VDD net_67_58_46 2.0129e-16
Cw87 VDD net_67_58_52 2.0129e-16
Cw88 VDD net_67_58_58 2.0129e-16
Cw89 VDD net_67_58_76 2.0129e-16
Cw90 VDD net_67_58_82 2.0129e-16
Cw91 VDD net_67_58_88 2.0129e-16
Cw92 VDD net_67_58_94 2.0129e-16
Cw93 VDD s1_1 2.0129e-16
Cw94 VDD s1_2 2.0129e-16
Cw95 VDD s1_3 2.0129e-16
Cw96 VDD s7_1 2.0129e-16
Cw97 VDD s7_2 2.0129e-16
Cw98 VDD s7_3 2.0129e-16
Cw99 VEL VER 3.11685e-14
Cw100 VEL VSS 6.84069e-15
Cw101 VEL b2 8.4403e-16
Cw102 VEL e1 1.51786e-15
Cw103 VER VSS 1.48549e-14
Cw104 VER b2 6.92286e-15
Cw105 VER e1 1.8237e-15
Cw106 VSS b2 2.04909e-14
Cw107 VSS e1 1.06165e-14
Cw108 VSS net_161_83_40 6.9044e-16
Cw109 VSS net_162_66_62 3.9363e-16
Cw110 VSS net_163_49_40 6.9044e-16
Cw111 VSS net_204_10_13 7.2467e-16
Cw112 VSS net_204_1_83 7.2467e-16
Cw113 VSS net_204_3_49 4.279e-16
Cw114 VSS net_204_5_15 4.2786e-16
Cw115 VSS net_204_6_81 4.2786e-16
Cw116 VSS net_204_8_47 4.279e-16
Cw117 VSS net_27_100 7.738e-17
Cw118 VSS net_27_34 7.738e-17
Cw119 VSS net_27_40 7.738e-17
Cw120 VSS net_27_46 7.738e-17
Cw121 VSS net_27_52 7.738e-17
Cw122 VSS net_27_58 7.738e-17
Cw123 VSS net_27_76 7.738e-17
Cw124 VSS net_27_82 7.738e-17
Cw125 VSS net_27_88 7.738e-17
Cw126 VSS net_27_94 7.738e-17
Cw127 VSS net_2_2_66 6.9075e-16
Cw128 VSS net_2_4_32 3.9443e-16
Cw129 VSS net_2_5_98 3.9443e-16
Cw130 VSS net_2_7_64 3.9443e-16
Cw131 VSS net_2_9_3 3.9402e-16
Cw132 VSS net_47_29_100 7.738e-17
Cw133 VSS net_47_29_34 7.738e-17
Cw134 VSS net_47_29_40 7.738e-17
Cw135 VSS net_47_29_46 7.738e-17
Cw136 VSS net_47_29_52 7.738e-17
Cw137 VSS net_47_29_58 7.738e-17
Cw138 VSS net_47_29_76 7.738e-17
Cw139 VSS net_47_29_82 7.738e-17
Cw140 VSS net_47_29_88 7.738e-17
Cw141 VSS net_47_29_94 7.738e-17
Cw142 VSS net_67_58_100 7.738e-17
Cw143 VSS net_67_58_34 7.738e-17
Cw144 VSS net_67_58_40 7.738e-17
Cw145 VSS net_67_58_46 7.738e-17
Cw146 VSS net_67_58_52 7.738e-17
Cw147 VSS net_67_58_58 7.738e-17
Cw148 VSS net_67_58_76 7.738e-17
Cw149 VSS net_67_58_82 7.738e-17
Cw150 VSS net_67_58_88 7.738e-17
Cw151 VSS net_67_58_94 7.738e-17
Cw152 VSS s1_1 7.738e-17
Cw153 VSS s1_2 7.738e-17
Cw154 VSS s1_3 7.738e-17
Cw155 VSS s7_1 7.738e-17
Cw156 VSS s7_2 7.738e-17
Cw157 VSS s7_3 7.738e-17
Cw158 b2 e1 1.25194e-14
Cw159 e1 net_161_83_40 6.98e-18
Cw160 e1 net_162_66_62 3.2743e-16
Cw161 e1 net_163_49_40 1.936e-16
Cw162 net_161_83_40 net_163_49_40 2.9626e-16
Cw163 net_204_10_13 net_204_8_47 2.9626e-16
Cw164 net_204_1_83 net_204_3_49 2.9626e-16
Cw165 net_204_3_49 net_204_5_15 2.9626e-16
Cw166 net_204_5_15 net_204_6_81 2.9626e-16
Cw167 net_204_6_81 net_204_8_47 2.9626e-16
Cw168 net_2_2_66 net_2_4_32 2.9626e-16
Cw169 net_2_4_32 net_2_5_98 2.9626e-16
Cw170 net_2_5_98 net_2_7_64 2.9626e-16
Cw171 net_2_7_64 net_2_9_3 2.9626e-16
.ends st_frontend
