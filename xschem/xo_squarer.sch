v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 170 0 1 {name=p0 lab=VDD}
C {iopin.sym} 100 430 0 1 {name=p1 lab=VSS}
C {iopin.sym} 2440 300 0 1 {name=p2 lab=XIN}
C {ipin.sym} 380 220 0 0 {name=p3 lab=vbp}
C {ipin.sym} 660 380 0 0 {name=p4 lab=vbn}
C {ipin.sym} 100 300 0 0 {name=p5 lab=en_i}
C {opin.sym} 5640 300 0 0 {name=p6 lab=CLK}
C {capa.sym} 2820 360 0 0 {name=Cw_in1 value=1f m=1}
C {capa.sym} 3740 360 0 0 {name=Cw_out1 value=1f m=1}
C {capa.sym} 4700 360 0 0 {name=Cw_out2 value=1f m=1}
C {capa.sym} 5120 360 0 0 {name=Cw_out3 value=1f m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 220 0 0 {name=M_lbn_src w=0.3u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 380 0 0 {name=M_lbn_dio w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 380 0 0 {name=M_lbp_snk w=0.3u l=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 220 0 0 {name=M_lbp_dio w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 1 {name=M_lbn_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 220 0 0 {name=M_lbp_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=M_en_p w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 380 0 0 {name=M_en_n w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 220 0 0 {name=M_dly_src w=0.3u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 380 0 0 {name=M_dly_clr w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 480 0 0 {name=C_dly model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 220 0 0 {name=M_rel_p w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 380 0 0 {name=M_rel_n w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 330 0 0 {name=M_short w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2540 300 1 0 {name=C_in model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 100 0 0 {name=M_rp_src w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 220 0 0 {name=M_rp w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 380 0 0 {name=M_rn w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 500 0 0 {name=M_rn_sink w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 500 0 1 {name=M_irn w=0.3u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 220 0 1 {name=M_rdp w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 220 0 0 {name=M_rpr w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 100 0 0 {name=M_src1 w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 220 0 0 {name=M_p1 w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 380 0 0 {name=M_n1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 500 0 0 {name=M_sink1 w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3620 360 0 0 {name=C_out1 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 100 0 0 {name=M_src2 w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 220 0 0 {name=M_p2 w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4120 380 0 0 {name=M_n2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4120 500 0 0 {name=M_sink2 w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4580 360 0 0 {name=C_out2 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4820 180 0 0 {name=M_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 220 0 0 {name=M_buf1_p w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 380 0 0 {name=M_buf1_n w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5240 220 0 0 {name=M_buf2_p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5240 380 0 0 {name=M_buf2_n w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5480 220 0 0 {name=M_drv_p w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 380 0 0 {name=M_drv_n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 420 0 0 {name=M_out1_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 440 0 0 {name=M_rep_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 420 0 1 {name=M_vgp_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} 100 -360 0 0 0.25 0.25 {}
T {Two matched starved inverters and a three-inverter driver. CLK is the inverse of XIN.} 100 -320 0 0 0.25 0.25 {}
T {Every device whose gate sits on a high-impedance node is thick-oxide (sg13_hv), which has no gate tunnelling current: the thin-oxide gate current fed the stage outputs back into their gigaohm inputs and stopped the transient.} 100 -280 0 0 0.25 0.25 {}
T {in1 is biased from vrep, the input of a diode-connected replica of stage 1, through M_rpr, a MOS resistor of about 200 Mohm whose current toward in1 is bounded at about 160 pA; M_short presets in1 for about 0.2 ms after enable.} 100 -240 0 0 0.25 0.25 {}
T {enable inverter} 120 110 0 0 0.18 0.18 {}
T {16 nA from vbp into the
local thick-oxide NMOS
line} 400 110 0 0 0.18 0.18 {}
T {unit for every NMOS
source below} 400 450 0 0 0.18 0.18 {}
T {local lines off
while disabled} 630 560 0 0 0.18 0.18 {}
T {unit for every PMOS
source below} 680 110 0 0 0.18 0.18 {}
T {about 16 nA from vbn} 690 450 0 0 0.18 0.18 {}
T {a tenth of the unit, about
1.6 nA, charges C_dly} 1160 110 0 0 0.18 0.18 {}
T {1.35 pF} 1400 530 0 0 0.18 0.18 {}
T {long channel limits the crowbar
current on the slow dly ramp} 1480 110 0 0 0.18 0.18 {}
T {replica of stage 1 with its
input tied to its output: vrep
is stage 1's switching point} 1600 10 0 0 0.18 0.18 {}
T {ten times M_rpr's W/L, so M_rpr carries
at most about 160 pA from vrep; well on
vrep, so no body effect} 2000 40 0 0 0.18 0.18 {}
T {about 1.6 nA sets M_rdp's
source-gate voltage} 2060 570 0 0 0.18 0.18 {}
T {97 fF coupling, top plate on in1} 2460 250 0 0 0.18 0.18 {}
T {about 200 Mohm near vrep, four times the
51 Mohm of C_in at 32 kHz; its bounded
current restores in1 within about 0.2 ms
after a large swing} 2640 40 0 0 0.18 0.18 {}
T {wire load estimate} 2840 400 0 0 0.18 0.18 {}
T {start-window preset
of in1; thin oxide,
because its gate is
driven by hold, not
by a high-impedance
node} 2960 420 0 0 0.18 0.18 {}
T {one unit, about 16 nA a stage} 3280 40 0 0 0.18 0.18 {}
T {five times the NMOS width: the
thick-oxide PMOS is the weaker, and both
must carry the stage current at ss 1.08
V} 3280 190 0 0 0.18 0.18 {}
T {20 fF: slows the
stage edge to about
1 V/us, which the
solver follows} 3640 420 0 0 0.18 0.18 {}
T {wire load
estimate} 3760 400 0 0 0.18 0.18 {}
T {while disabled, out1, in1,
vrep and vgp are held at VSS,
so no node floats} 3860 500 0 0 0.18 0.18 {}
T {stage 2 is a copy of stage 1, so it
switches at the bias point of out1} 4240 40 0 0 0.18 0.18 {}
T {20 fF, as on out1} 4600 420 0 0 0.18 0.18 {}
T {wire load
estimate} 4720 400 0 0 0.18 0.18 {}
T {out2 high while
disabled, so CLK is low} 4840 250 0 0 0.18 0.18 {}
T {weak first inverter on
the slow out2 edge, to
limit its crowbar
current} 4940 90 0 0 0.18 0.18 {}
T {wire load
estimate} 5140 400 0 0 0.18 0.18 {}
T {twice the NMOS width for
the PMOS's lower
mobility} 5180 90 0 0 0.18 0.18 {}
T {drives the comparator
and about 20 fF in a few
ns} 5420 90 0 0 0.18 0.18 {}
N 180 220 180 380 {}
N 220 250 220 350 {}
N 220 220 220 190 {}
N 220 190 220 170 {}
N 220 170 100 170 {}
N 220 380 220 410 {}
N 220 410 220 430 {}
N 220 430 100 430 {}
N 100 300 180 300 {}
N 140 300 140 -80 {}
N 140 -80 4800 -80 {}
N 220 300 300 300 {}
N 300 300 300 640 {}
N 300 640 3840 640 {}
N 500 220 500 190 {}
N 500 190 500 170 {}
N 380 220 460 220 {}
N 500 380 500 410 {}
N 500 410 500 430 {}
N 500 250 500 350 {}
N 500 300 460 300 {}
N 460 300 460 380 {}
N 460 380 460 680 {}
N 460 680 4100 680 {}
N 580 500 580 530 {}
N 580 530 580 550 {}
N 500 300 580 300 {}
N 580 300 580 470 {}
N 620 640 620 500 {}
N 780 220 780 190 {}
N 780 190 780 170 {}
N 780 380 780 410 {}
N 780 410 780 430 {}
N 660 380 740 380 {}
N 780 250 780 350 {}
N 780 300 740 300 {}
N 740 300 740 220 {}
N 920 220 920 190 {}
N 920 190 920 170 {}
N 880 -80 880 220 {}
N 780 300 960 300 {}
N 960 300 960 -40 {}
N 960 -40 4100 -40 {}
N 920 250 920 300 {}
N 1140 220 1140 190 {}
N 1140 190 1140 170 {}
N 1100 -40 1100 220 {}
N 1140 380 1140 410 {}
N 1140 410 1140 430 {}
N 1100 640 1100 380 {}
N 1140 250 1140 350 {}
N 1140 300 1500 300 {}
N 1380 300 1380 450 {}
N 1500 220 1500 380 {}
N 1540 250 1540 350 {}
N 1540 220 1540 190 {}
N 1540 190 1540 170 {}
N 1540 380 1540 410 {}
N 1540 410 1540 430 {}
N 1540 300 1600 300 {}
N 1600 300 1600 720 {}
N 1600 720 2900 720 {}
N 1780 100 1780 70 {}
N 1780 70 1780 50 {}
N 1740 -40 1740 100 {}
N 1780 500 1780 530 {}
N 1780 530 1780 550 {}
N 1740 680 1740 500 {}
N 1780 130 1780 190 {}
N 1780 410 1780 470 {}
N 1780 250 1780 350 {}
N 1740 220 1740 380 {}
N 1740 300 1780 300 {}
N 1780 300 1980 300 {}
N 1980 300 1980 150 {}
N 1980 150 2720 150 {}
N 2720 150 2720 190 {}
N 2720 190 2720 220 {}
N 1980 440 1980 470 {}
N 1980 470 1980 490 {}
N 1980 300 1980 410 {}
N 1940 640 1940 440 {}
N 2140 150 2140 190 {}
N 2140 190 2140 220 {}
N 2140 500 2140 530 {}
N 2140 530 2140 550 {}
N 2180 500 2180 680 {}
N 2140 250 2140 470 {}
N 2140 280 2220 280 {}
N 2220 280 2220 220 {}
N 2300 420 2300 450 {}
N 2300 450 2300 470 {}
N 2140 360 2300 360 {}
N 2300 360 2300 390 {}
N 2340 420 2340 640 {}
N 2440 300 2510 300 {}
N 2180 220 2680 220 {}
N 2570 300 2940 300 {}
N 2940 300 3140 300 {}
N 2720 250 2720 300 {}
N 2820 300 2820 330 {}
N 2900 720 2900 330 {}
N 2940 360 2940 580 {}
N 2940 580 3240 580 {}
N 3240 580 3240 300 {}
N 3180 100 3180 70 {}
N 3180 70 3180 50 {}
N 3140 -40 3140 100 {}
N 3180 500 3180 530 {}
N 3180 530 3180 550 {}
N 3140 680 3140 500 {}
N 3180 130 3180 190 {}
N 3180 410 3180 470 {}
N 3140 220 3140 380 {}
N 3180 250 3180 350 {}
N 3180 300 4100 300 {}
N 3620 300 3620 330 {}
N 3740 300 3740 330 {}
N 3880 420 3880 450 {}
N 3880 450 3880 470 {}
N 3880 300 3880 390 {}
N 3840 640 3840 420 {}
N 4140 100 4140 70 {}
N 4140 70 4140 50 {}
N 4100 -40 4100 100 {}
N 4140 500 4140 530 {}
N 4140 530 4140 550 {}
N 4100 680 4100 500 {}
N 4140 130 4140 190 {}
N 4140 410 4140 470 {}
N 4100 220 4100 380 {}
N 4140 250 4140 350 {}
N 4140 300 4980 300 {}
N 4580 300 4580 330 {}
N 4700 300 4700 330 {}
N 4840 180 4840 150 {}
N 4840 150 4840 130 {}
N 4800 -80 4800 180 {}
N 4840 210 4840 300 {}
N 4980 220 4980 380 {}
N 5020 250 5020 350 {}
N 5020 220 5020 190 {}
N 5020 190 5020 170 {}
N 5020 380 5020 410 {}
N 5020 410 5020 430 {}
N 5020 300 5220 300 {}
N 5120 300 5120 330 {}
N 5220 220 5220 380 {}
N 5260 250 5260 350 {}
N 5260 220 5260 190 {}
N 5260 190 5260 170 {}
N 5260 380 5260 410 {}
N 5260 410 5260 430 {}
N 5260 300 5460 300 {}
N 5460 220 5460 380 {}
N 5500 250 5500 350 {}
N 5500 220 5500 190 {}
N 5500 190 5500 170 {}
N 5500 380 5500 410 {}
N 5500 410 5500 430 {}
N 5500 300 5640 300 {}
C {lab_wire.sym} 280 300 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 500 170 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 550 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 300 0 0 {name=l5 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 780 170 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 430 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 170 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 860 300 0 0 {name=l9 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 1140 170 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 430 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 510 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1240 300 0 0 {name=l13 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1540 170 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 430 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1580 300 0 0 {name=l16 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1780 50 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 220 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 380 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 550 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1780 160 0 1 {name=l21 sig_type=std_logic lab=src_r}
C {lab_wire.sym} 1780 440 0 1 {name=l22 sig_type=std_logic lab=sink_r}
C {lab_wire.sym} 1900 300 0 0 {name=l23 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1980 490 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 550 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 470 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2220 360 0 0 {name=l27 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2820 390 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2760 300 0 0 {name=l29 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2940 330 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 50 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 380 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 550 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3180 160 0 1 {name=l35 sig_type=std_logic lab=src1}
C {lab_wire.sym} 3180 440 0 1 {name=l36 sig_type=std_logic lab=sink1}
C {lab_wire.sym} 3400 300 0 0 {name=l37 sig_type=std_logic lab=out1}
C {lab_pin.sym} 3620 390 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3740 390 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 470 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4140 50 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4140 220 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4140 380 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4140 550 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4140 160 0 1 {name=l45 sig_type=std_logic lab=src2}
C {lab_wire.sym} 4140 440 0 1 {name=l46 sig_type=std_logic lab=sink2}
C {lab_wire.sym} 4360 300 0 0 {name=l47 sig_type=std_logic lab=out2}
C {lab_pin.sym} 4580 390 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 390 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4840 130 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5020 170 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5020 430 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120 390 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5080 300 0 0 {name=l54 sig_type=std_logic lab=out3}
C {lab_pin.sym} 5260 170 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5260 430 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5360 300 0 0 {name=l57 sig_type=std_logic lab=out4}
C {lab_pin.sym} 5500 170 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5500 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
