*SPEF "IEEE 1481-1998"
*DESIGN "launch_path"
*DATE "Tue Dec 22 18:43:54 2026"
*VENDOR "wuxcor"
*PROGRAM "wuxcor route"
*VERSION "0.1"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET victim 62.0198

*CONN
*I xvictim_driver:Y O *D sky130_fd_sc_hd__inv_1
*I xpin_stage:D I *D sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage

*CAP
1 xvictim_driver:Y 0.517666
2 victim:1 1.03533
3 victim:2 1.03533
4 victim:3 1.03533
5 victim:4 1.03533
6 victim:5 1.03533
7 victim:6 1.03533
8 victim:7 1.03533
9 victim:8 1.03533
10 victim:9 1.03533
11 victim:10 1.03533
12 victim:11 1.03533
13 victim:12 1.03533
14 victim:13 1.03533
15 victim:14 1.03533
16 victim:15 1.03533
17 xpin_stage:D 0.517666
18 xvictim_driver:Y xaggressor_driver:X 1.42045
19 victim:1 aggressor:1 2.84091
20 victim:2 aggressor:2 2.84091
21 victim:3 aggressor:3 2.84091
22 victim:4 aggressor:4 2.84091
23 victim:5 aggressor:5 2.84091
24 victim:6 aggressor:6 2.84091
25 victim:7 aggressor:7 2.84091
26 victim:8 aggressor:8 2.84091
27 victim:9 aggressor:9 2.84091
28 victim:10 aggressor:10 2.84091
29 victim:11 aggressor:11 2.84091
30 victim:12 aggressor:12 2.84091
31 victim:13 aggressor:13 2.84091
32 victim:14 aggressor:14 2.84091
33 victim:15 aggressor:15 2.84091
34 xpin_stage:D xaggressor_sink:A 1.42045

*RES
1 xvictim_driver:Y victim:1 22.3214
2 victim:1 victim:2 22.3214
3 victim:2 victim:3 22.3214
4 victim:3 victim:4 22.3214
5 victim:4 victim:5 22.3214
6 victim:5 victim:6 22.3214
7 victim:6 victim:7 22.3214
8 victim:7 victim:8 22.3214
9 victim:8 victim:9 22.3214
10 victim:9 victim:10 22.3214
11 victim:10 victim:11 22.3214
12 victim:11 victim:12 22.3214
13 victim:12 victim:13 22.3214
14 victim:13 victim:14 22.3214
15 victim:14 victim:15 22.3214
16 victim:15 xpin_stage:D 22.3214
*END
