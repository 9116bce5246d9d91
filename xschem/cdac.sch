v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=RAMP}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSTART}
C {ipin.sym} -400 60 0 0 {name=p3 lab=PRE}
C {ipin.sym} -400 90 0 0 {name=p4 lab=B0}
C {ipin.sym} -400 120 0 0 {name=p5 lab=B1}
C {ipin.sym} -400 150 0 0 {name=p6 lab=B2}
C {ipin.sym} -400 180 0 0 {name=p7 lab=B3}
C {ipin.sym} -400 210 0 0 {name=p8 lab=B4}
C {ipin.sym} -400 240 0 0 {name=p9 lab=B5}
C {ipin.sym} -400 270 0 0 {name=p10 lab=B6}
C {ipin.sym} -400 300 0 0 {name=p11 lab=B7}
C {iopin.sym} -400 330 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MPRE l=0.45u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=RAMP}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=PRE}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=VSTART}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=VSS}
T {W 32u in two 16u fingers around one drain on RAMP: about 85 ohm at ss_hot, so R x C(RAMP) near 1.1 ns with 1.27 mA idle} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C7_0[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l100 lab=RAMP}
C {lab_pin.sym} 0 30 0 1 {name=l101 lab=BOT7_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSW7_0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l102 lab=BOT7_0}
C {lab_pin.sym} -20 200 0 0 {name=l103 lab=B7}
C {lab_pin.sym} 20 230 0 1 {name=l104 lab=VSTART}
C {lab_pin.sym} 20 200 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C7_1[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l106 lab=RAMP}
C {lab_pin.sym} 400 30 0 1 {name=l107 lab=BOT7_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MSW7_1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l108 lab=BOT7_1}
C {lab_pin.sym} 380 200 0 0 {name=l109 lab=B7}
C {lab_pin.sym} 420 230 0 1 {name=l110 lab=VSTART}
C {lab_pin.sym} 420 200 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C7_2[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l112 lab=RAMP}
C {lab_pin.sym} 800 30 0 1 {name=l113 lab=BOT7_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MSW7_2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l114 lab=BOT7_2}
C {lab_pin.sym} 780 200 0 0 {name=l115 lab=B7}
C {lab_pin.sym} 820 230 0 1 {name=l116 lab=VSTART}
C {lab_pin.sym} 820 200 0 1 {name=l117 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C7_3[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l118 lab=RAMP}
C {lab_pin.sym} 1200 30 0 1 {name=l119 lab=BOT7_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MSW7_3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l120 lab=BOT7_3}
C {lab_pin.sym} 1180 200 0 0 {name=l121 lab=B7}
C {lab_pin.sym} 1220 230 0 1 {name=l122 lab=VSTART}
C {lab_pin.sym} 1220 200 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C7_4[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l124 lab=RAMP}
C {lab_pin.sym} 1600 30 0 1 {name=l125 lab=BOT7_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MSW7_4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l126 lab=BOT7_4}
C {lab_pin.sym} 1580 200 0 0 {name=l127 lab=B7}
C {lab_pin.sym} 1620 230 0 1 {name=l128 lab=VSTART}
C {lab_pin.sym} 1620 200 0 1 {name=l129 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C7_5[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l130 lab=RAMP}
C {lab_pin.sym} 2000 30 0 1 {name=l131 lab=BOT7_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MSW7_5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l132 lab=BOT7_5}
C {lab_pin.sym} 1980 200 0 0 {name=l133 lab=B7}
C {lab_pin.sym} 2020 230 0 1 {name=l134 lab=VSTART}
C {lab_pin.sym} 2020 200 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C7_6[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l136 lab=RAMP}
C {lab_pin.sym} 2400 30 0 1 {name=l137 lab=BOT7_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MSW7_6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l138 lab=BOT7_6}
C {lab_pin.sym} 2380 200 0 0 {name=l139 lab=B7}
C {lab_pin.sym} 2420 230 0 1 {name=l140 lab=VSTART}
C {lab_pin.sym} 2420 200 0 1 {name=l141 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C7_7[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l142 lab=RAMP}
C {lab_pin.sym} 2800 30 0 1 {name=l143 lab=BOT7_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MSW7_7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l144 lab=BOT7_7}
C {lab_pin.sym} 2780 200 0 0 {name=l145 lab=B7}
C {lab_pin.sym} 2820 230 0 1 {name=l146 lab=VSTART}
C {lab_pin.sym} 2820 200 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C7_8[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l148 lab=RAMP}
C {lab_pin.sym} 0 630 0 1 {name=l149 lab=BOT7_8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MSW7_8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l150 lab=BOT7_8}
C {lab_pin.sym} -20 800 0 0 {name=l151 lab=B7}
C {lab_pin.sym} 20 830 0 1 {name=l152 lab=VSTART}
C {lab_pin.sym} 20 800 0 1 {name=l153 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C7_9[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l154 lab=RAMP}
C {lab_pin.sym} 400 630 0 1 {name=l155 lab=BOT7_9}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MSW7_9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l156 lab=BOT7_9}
C {lab_pin.sym} 380 800 0 0 {name=l157 lab=B7}
C {lab_pin.sym} 420 830 0 1 {name=l158 lab=VSTART}
C {lab_pin.sym} 420 800 0 1 {name=l159 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C7_10[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l160 lab=RAMP}
C {lab_pin.sym} 800 630 0 1 {name=l161 lab=BOT7_10}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MSW7_10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l162 lab=BOT7_10}
C {lab_pin.sym} 780 800 0 0 {name=l163 lab=B7}
C {lab_pin.sym} 820 830 0 1 {name=l164 lab=VSTART}
C {lab_pin.sym} 820 800 0 1 {name=l165 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C7_11[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l166 lab=RAMP}
C {lab_pin.sym} 1200 630 0 1 {name=l167 lab=BOT7_11}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MSW7_11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l168 lab=BOT7_11}
C {lab_pin.sym} 1180 800 0 0 {name=l169 lab=B7}
C {lab_pin.sym} 1220 830 0 1 {name=l170 lab=VSTART}
C {lab_pin.sym} 1220 800 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C7_12[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l172 lab=RAMP}
C {lab_pin.sym} 1600 630 0 1 {name=l173 lab=BOT7_12}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MSW7_12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l174 lab=BOT7_12}
C {lab_pin.sym} 1580 800 0 0 {name=l175 lab=B7}
C {lab_pin.sym} 1620 830 0 1 {name=l176 lab=VSTART}
C {lab_pin.sym} 1620 800 0 1 {name=l177 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=C7_13[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l178 lab=RAMP}
C {lab_pin.sym} 2000 630 0 1 {name=l179 lab=BOT7_13}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MSW7_13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l180 lab=BOT7_13}
C {lab_pin.sym} 1980 800 0 0 {name=l181 lab=B7}
C {lab_pin.sym} 2020 830 0 1 {name=l182 lab=VSTART}
C {lab_pin.sym} 2020 800 0 1 {name=l183 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=C7_14[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l184 lab=RAMP}
C {lab_pin.sym} 2400 630 0 1 {name=l185 lab=BOT7_14}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=MSW7_14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l186 lab=BOT7_14}
C {lab_pin.sym} 2380 800 0 0 {name=l187 lab=B7}
C {lab_pin.sym} 2420 830 0 1 {name=l188 lab=VSTART}
C {lab_pin.sym} 2420 800 0 1 {name=l189 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=C7_15[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l190 lab=RAMP}
C {lab_pin.sym} 2800 630 0 1 {name=l191 lab=BOT7_15}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MSW7_15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l192 lab=BOT7_15}
C {lab_pin.sym} 2780 800 0 0 {name=l193 lab=B7}
C {lab_pin.sym} 2820 830 0 1 {name=l194 lab=VSTART}
C {lab_pin.sym} 2820 800 0 1 {name=l195 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C6_0[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l196 lab=RAMP}
C {lab_pin.sym} 0 1230 0 1 {name=l197 lab=BOT6_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MSW6_0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l198 lab=BOT6_0}
C {lab_pin.sym} -20 1400 0 0 {name=l199 lab=B6}
C {lab_pin.sym} 20 1430 0 1 {name=l200 lab=VSTART}
C {lab_pin.sym} 20 1400 0 1 {name=l201 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C6_1[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l202 lab=RAMP}
C {lab_pin.sym} 400 1230 0 1 {name=l203 lab=BOT6_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MSW6_1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l204 lab=BOT6_1}
C {lab_pin.sym} 380 1400 0 0 {name=l205 lab=B6}
C {lab_pin.sym} 420 1430 0 1 {name=l206 lab=VSTART}
C {lab_pin.sym} 420 1400 0 1 {name=l207 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C6_2[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l208 lab=RAMP}
C {lab_pin.sym} 800 1230 0 1 {name=l209 lab=BOT6_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MSW6_2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l210 lab=BOT6_2}
C {lab_pin.sym} 780 1400 0 0 {name=l211 lab=B6}
C {lab_pin.sym} 820 1430 0 1 {name=l212 lab=VSTART}
C {lab_pin.sym} 820 1400 0 1 {name=l213 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C6_3[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l214 lab=RAMP}
C {lab_pin.sym} 1200 1230 0 1 {name=l215 lab=BOT6_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MSW6_3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l216 lab=BOT6_3}
C {lab_pin.sym} 1180 1400 0 0 {name=l217 lab=B6}
C {lab_pin.sym} 1220 1430 0 1 {name=l218 lab=VSTART}
C {lab_pin.sym} 1220 1400 0 1 {name=l219 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=C6_4[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l220 lab=RAMP}
C {lab_pin.sym} 1600 1230 0 1 {name=l221 lab=BOT6_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1400 0 0 {name=MSW6_4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l222 lab=BOT6_4}
C {lab_pin.sym} 1580 1400 0 0 {name=l223 lab=B6}
C {lab_pin.sym} 1620 1430 0 1 {name=l224 lab=VSTART}
C {lab_pin.sym} 1620 1400 0 1 {name=l225 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=C6_5[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l226 lab=RAMP}
C {lab_pin.sym} 2000 1230 0 1 {name=l227 lab=BOT6_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1400 0 0 {name=MSW6_5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l228 lab=BOT6_5}
C {lab_pin.sym} 1980 1400 0 0 {name=l229 lab=B6}
C {lab_pin.sym} 2020 1430 0 1 {name=l230 lab=VSTART}
C {lab_pin.sym} 2020 1400 0 1 {name=l231 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=C6_6[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 1 {name=l232 lab=RAMP}
C {lab_pin.sym} 2400 1230 0 1 {name=l233 lab=BOT6_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1400 0 0 {name=MSW6_6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l234 lab=BOT6_6}
C {lab_pin.sym} 2380 1400 0 0 {name=l235 lab=B6}
C {lab_pin.sym} 2420 1430 0 1 {name=l236 lab=VSTART}
C {lab_pin.sym} 2420 1400 0 1 {name=l237 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 1200 0 0 {name=C6_7[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 1 {name=l238 lab=RAMP}
C {lab_pin.sym} 2800 1230 0 1 {name=l239 lab=BOT6_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1400 0 0 {name=MSW6_7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l240 lab=BOT6_7}
C {lab_pin.sym} 2780 1400 0 0 {name=l241 lab=B6}
C {lab_pin.sym} 2820 1430 0 1 {name=l242 lab=VSTART}
C {lab_pin.sym} 2820 1400 0 1 {name=l243 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C5_0[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l244 lab=RAMP}
C {lab_pin.sym} 0 1830 0 1 {name=l245 lab=BOT5_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MSW5_0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l246 lab=BOT5_0}
C {lab_pin.sym} -20 2000 0 0 {name=l247 lab=B5}
C {lab_pin.sym} 20 2030 0 1 {name=l248 lab=VSTART}
C {lab_pin.sym} 20 2000 0 1 {name=l249 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=C5_1[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l250 lab=RAMP}
C {lab_pin.sym} 400 1830 0 1 {name=l251 lab=BOT5_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=MSW5_1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l252 lab=BOT5_1}
C {lab_pin.sym} 380 2000 0 0 {name=l253 lab=B5}
C {lab_pin.sym} 420 2030 0 1 {name=l254 lab=VSTART}
C {lab_pin.sym} 420 2000 0 1 {name=l255 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=C5_2[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l256 lab=RAMP}
C {lab_pin.sym} 800 1830 0 1 {name=l257 lab=BOT5_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2000 0 0 {name=MSW5_2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l258 lab=BOT5_2}
C {lab_pin.sym} 780 2000 0 0 {name=l259 lab=B5}
C {lab_pin.sym} 820 2030 0 1 {name=l260 lab=VSTART}
C {lab_pin.sym} 820 2000 0 1 {name=l261 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=C5_3[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l262 lab=RAMP}
C {lab_pin.sym} 1200 1830 0 1 {name=l263 lab=BOT5_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MSW5_3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l264 lab=BOT5_3}
C {lab_pin.sym} 1180 2000 0 0 {name=l265 lab=B5}
C {lab_pin.sym} 1220 2030 0 1 {name=l266 lab=VSTART}
C {lab_pin.sym} 1220 2000 0 1 {name=l267 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=C4_0[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 1 {name=l268 lab=RAMP}
C {lab_pin.sym} 1600 1830 0 1 {name=l269 lab=BOT4_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2000 0 0 {name=MSW4_0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l270 lab=BOT4_0}
C {lab_pin.sym} 1580 2000 0 0 {name=l271 lab=B4}
C {lab_pin.sym} 1620 2030 0 1 {name=l272 lab=VSTART}
C {lab_pin.sym} 1620 2000 0 1 {name=l273 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=C4_1[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l274 lab=RAMP}
C {lab_pin.sym} 2000 1830 0 1 {name=l275 lab=BOT4_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2000 0 0 {name=MSW4_1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l276 lab=BOT4_1}
C {lab_pin.sym} 1980 2000 0 0 {name=l277 lab=B4}
C {lab_pin.sym} 2020 2030 0 1 {name=l278 lab=VSTART}
C {lab_pin.sym} 2020 2000 0 1 {name=l279 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 1800 0 0 {name=C3_0[3:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 1 {name=l280 lab=RAMP}
C {lab_pin.sym} 2400 1830 0 1 {name=l281 lab=BOT3_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2000 0 0 {name=MSW3_0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l282 lab=BOT3_0}
C {lab_pin.sym} 2380 2000 0 0 {name=l283 lab=B3}
C {lab_pin.sym} 2420 2030 0 1 {name=l284 lab=VSTART}
C {lab_pin.sym} 2420 2000 0 1 {name=l285 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 1800 0 0 {name=C3_1[3:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 1 {name=l286 lab=RAMP}
C {lab_pin.sym} 2800 1830 0 1 {name=l287 lab=BOT3_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2000 0 0 {name=MSW3_1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 1 {name=l288 lab=BOT3_1}
C {lab_pin.sym} 2780 2000 0 0 {name=l289 lab=B3}
C {lab_pin.sym} 2820 2030 0 1 {name=l290 lab=VSTART}
C {lab_pin.sym} 2820 2000 0 1 {name=l291 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C2_0[1:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l292 lab=RAMP}
C {lab_pin.sym} 0 2430 0 1 {name=l293 lab=BOT2_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MSW2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l294 lab=BOT2_0}
C {lab_pin.sym} -20 2600 0 0 {name=l295 lab=B2}
C {lab_pin.sym} 20 2630 0 1 {name=l296 lab=VSTART}
C {lab_pin.sym} 20 2600 0 1 {name=l297 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=C2_1[1:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2370 0 1 {name=l298 lab=RAMP}
C {lab_pin.sym} 400 2430 0 1 {name=l299 lab=BOT2_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2600 0 0 {name=MSW2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l300 lab=BOT2_1}
C {lab_pin.sym} 380 2600 0 0 {name=l301 lab=B2}
C {lab_pin.sym} 420 2630 0 1 {name=l302 lab=VSTART}
C {lab_pin.sym} 420 2600 0 1 {name=l303 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 2400 0 0 {name=C1_0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l304 lab=RAMP}
C {lab_pin.sym} 800 2430 0 1 {name=l305 lab=BOT1_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=MSW1_0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l306 lab=BOT1_0}
C {lab_pin.sym} 780 2600 0 0 {name=l307 lab=B1}
C {lab_pin.sym} 820 2630 0 1 {name=l308 lab=VSTART}
C {lab_pin.sym} 820 2600 0 1 {name=l309 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=C1_1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 1 {name=l310 lab=RAMP}
C {lab_pin.sym} 1200 2430 0 1 {name=l311 lab=BOT1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=MSW1_1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l312 lab=BOT1_1}
C {lab_pin.sym} 1180 2600 0 0 {name=l313 lab=B1}
C {lab_pin.sym} 1220 2630 0 1 {name=l314 lab=VSTART}
C {lab_pin.sym} 1220 2600 0 1 {name=l315 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=C0_0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 1 {name=l316 lab=RAMP}
C {lab_pin.sym} 1600 2430 0 1 {name=l317 lab=BOT0_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2600 0 0 {name=MSW0_0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l318 lab=BOT0_0}
C {lab_pin.sym} 1580 2600 0 0 {name=l319 lab=B0}
C {lab_pin.sym} 1620 2630 0 1 {name=l320 lab=VSTART}
C {lab_pin.sym} 1620 2600 0 1 {name=l321 lab=VSS}
T {Each slice is one array half-column: its units and one single-finger switch 0.5u wide per unit, so the on-resistance and switch junctions of every bit scale with its weight. The drawn bottom-plate wire scales with weight for bits 4 to 7 only. Bits 0 to 3 share two half-columns and carry 2 to 5 times the wire per unit. One finger per switch keeps the extracted cdac to 39 transistors.} 0 -450 0 0 0.3 0.3 {}
