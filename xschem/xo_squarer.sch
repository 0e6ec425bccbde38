v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 170 0 1 {name=p0 lab=VDD}
C {iopin.sym} 100 430 0 1 {name=p1 lab=VSS}
C {iopin.sym} 3460 300 0 1 {name=p2 lab=XIN}
C {ipin.sym} 380 220 0 0 {name=p3 lab=vbp}
C {ipin.sym} 660 380 0 0 {name=p4 lab=vbn}
C {ipin.sym} 100 300 0 0 {name=p5 lab=en_i}
C {opin.sym} 6660 300 0 0 {name=p6 lab=CLK}
C {opin.sym} 4060 720 0 0 {name=p7 lab=hold}
C {capa.sym} 3840 360 0 0 {name=Cw_in1 value=1f m=1}
C {capa.sym} 4760 360 0 0 {name=Cw_out1 value=1f m=1}
C {capa.sym} 5720 360 0 0 {name=Cw_out2 value=1f m=1}
C {capa.sym} 6140 360 0 0 {name=Cw_out3 value=1f m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 220 0 0 {name=M_lbn_src w=0.3u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 380 0 0 {name=M_lbn_dio w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 380 0 0 {name=M_lbp_snk w=0.3u l=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 220 0 0 {name=M_lbp_dio w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 1 {name=M_lbn_off w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=M_lbp_off w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M_en_p w=0.3u l=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=M_en_n w=0.3u l=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 0 {name=M_dly_src w=0.15u l=104u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 380 0 0 {name=M_dly_clr w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 480 0 0 {name=C_dly model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 220 0 0 {name=M_rel_p w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 380 0 0 {name=M_rel_n w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 330 0 0 {name=M_short w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 900 0 0 {name=M_sdly_src w=0.3u l=120u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a thirtieth of the unit
on vbph} 1160 800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1060 0 0 {name=M_sdly_clr w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears sdly while
disabled} 1160 1110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1380 1000 0 0 {name=C_sdly model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {0.22 pF, a sixth of C_dly: in1's
preset ends about 0.1 ms after
enable at ss, before the core's
slow release lets XIN swing} 1400 1050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 900 0 0 {name=M_sr_p w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel limits the
crowbar current on the ramp} 1560 800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1060 0 0 {name=M_sr_n w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M_sr_p} 1560 1110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3560 300 1 0 {name=C_in model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 100 0 0 {name=M_rp_src w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 220 0 0 {name=M_rp w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 380 0 0 {name=M_rn w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 500 0 0 {name=M_rn_sink w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 500 0 1 {name=M_irn w=0.3u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 220 0 1 {name=M_rdp w=3u l=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 220 0 0 {name=M_rpr w=0.3u l=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 100 0 0 {name=M_src1 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 220 0 0 {name=M_p1 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 380 0 0 {name=M_n1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 500 0 0 {name=M_sink1 w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4640 360 0 0 {name=C_out1 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 100 0 0 {name=M_src2 w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 220 0 0 {name=M_p2 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 380 0 0 {name=M_n2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 500 0 0 {name=M_sink2 w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5600 360 0 0 {name=C_out2 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5840 180 0 0 {name=M_off w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6020 220 0 0 {name=M_buf1_p w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6020 380 0 0 {name=M_buf1_n w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6260 220 0 0 {name=M_buf2_p w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6260 380 0 0 {name=M_buf2_n w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 220 0 0 {name=M_drv_p w=0.6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 380 0 0 {name=M_drv_n w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 420 0 0 {name=M_out1_off w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 440 0 0 {name=M_rep_off w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 420 0 1 {name=M_vgp_off w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 220 0 0 {name=M_isp w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 220 0 0 {name=M_pd w=0.3u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 500 0 0 {name=M_irn2 w=0.3u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 380 0 0 {name=M_rdn w=3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 380 0 0 {name=M_rnr w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 220 0 1 {name=M_vgd_off w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 380 0 0 {name=M_vgn_off w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} 100 -360 0 0 0.25 0.25 {}
T {Two matched starved inverters and a three-inverter driver. CLK is the inverse of XIN.} 100 -320 0 0 0.25 0.25 {}
T {The switches that pull the bias nodes, out1, out2 and sdly while disabled are 40 um long: at ff 70 C shorter switches leaked nanoamperes out of out1, vrep, vgp and vgn (2 nA out of out1 at 4 um), which put stage 1 off its replica's bias point and stopped CLK on a 10 mV swing. The buffers and the driver are 1 to 2 um long, so that their edges into 20 fF stay slow enough for the solver.} 100 -280 0 0 0.25 0.25 {}
T {in1 is biased from vrep, the input of a diode-connected replica of stage 1, through M_rpr and M_rnr in series: M_rnr bounds the current that flows from in1 toward vrep and M_rpr the current back, so in1 stays centred on vrep at any swing; M_short presets in1 from its own short timer, about 0.1 ms after enable at ss: it lets in1 go while the core still ties the pins, so a crystal that rings at enable leaves in1 centred. The longer window, as the output hold, keeps the comparator's flip-flop cleared until it ends.} 100 -240 0 0 0.25 0.25 {}
T {enable inverter} 120 110 0 0 0.18 0.18 {}
T {about 19 nA from vbp into
the local NMOS line} 400 110 0 0 0.18 0.18 {}
T {unit for every NMOS
source below} 400 450 0 0 0.18 0.18 {}
T {local lines off
while disabled} 630 560 0 0 0.18 0.18 {}
T {unit for every PMOS
source below} 680 110 0 0 0.18 0.18 {}
T {about 64 nA from vbn} 690 450 0 0 0.18 0.18 {}
T {a copy of the detector's
timer, 104 um long against
its 80: the window ends
after the detector's hold
at every corner, so the
first CLK edges find vpk
and vth settled} 1160 -10 0 0 0.18 0.18 {}
T {1.35 pF} 1400 530 0 0 0.18 0.18 {}
T {long channel limits the crowbar
current on the slow dly ramp} 1480 110 0 0 0.18 0.18 {}
T {replica of stage 1 with its
input tied to its output: vrep
is stage 1's switching point} 1600 10 0 0 0.18 0.18 {}
T {ten times M_rpr's W/L, so M_rpr carries
at most about a tenth of M_irn's current
toward in1; well on vrep, so no body
effect} 2000 40 0 0 0.18 0.18 {}
T {about 5 nA at tt sets
M_rdp's source-gate
voltage} 2060 570 0 0 0.18 0.18 {}
T {mirrors M_irn2 into M_rdn,
so what flows into vrep
here matches what M_irn
draws from it} 2560 150 0 0 0.18 0.18 {}
T {diode on vrep: vgn one
gate-source voltage
above it; 8 um long,
so that about 90 mV at
ff 70 C keeps it in
saturation} 2560 440 0 0 0.18 0.18 {}
T {vgn to VSS while
disabled} 2740 440 0 0 0.18 0.18 {}
T {a tenth of M_rdn's W/L:
bounds the current from
in1 toward vrep at about
that of M_rpr the other
way} 2960 440 0 0 0.18 0.18 {}
T {mirror
diode, as
M_isp} 3200 240 0 0 0.18 0.18 {}
T {a copy of M_irn,
about 5 nA} 3200 570 0 0 0.18 0.18 {}
T {vgd to VDD while
disabled} 3360 150 0 0 0.18 0.18 {}
T {97 fF coupling, top plate on in1} 3480 250 0 0 0.18 0.18 {}
T {between in1 and mid, well on
mid; bounds the current from
mid into in1 when in1 is below
vrep} 3760 150 0 0 0.18 0.18 {}
T {wire load estimate} 3860 400 0 0 0.18 0.18 {}
T {start-window preset
of in1} 3980 420 0 0 0.18 0.18 {}
T {one unit, about 23 nA a stage} 4300 40 0 0 0.18 0.18 {}
T {five times the NMOS width: the
PMOS is the weaker, and both must carry
the stage current at ss 1.08 V} 4300 190 0 0 0.18 0.18 {}
T {20 fF: slows the
stage edge to about
1 V/us, which the
solver follows} 4660 420 0 0 0.18 0.18 {}
T {wire load
estimate} 4780 400 0 0 0.18 0.18 {}
T {while disabled, out1, in1,
vrep and vgp are held at VSS,
so no node floats} 4880 500 0 0 0.18 0.18 {}
T {stage 2 is a copy of stage 1, so it
switches at the bias point of out1} 5260 40 0 0 0.18 0.18 {}
T {20 fF, as on out1} 5620 420 0 0 0.18 0.18 {}
T {wire load
estimate} 5740 400 0 0 0.18 0.18 {}
T {out2 high while
disabled, so CLK is low} 5860 250 0 0 0.18 0.18 {}
T {weak first inverter on
the slow out2 edge, to
limit its crowbar
current} 5960 90 0 0 0.18 0.18 {}
T {wire load
estimate} 6160 400 0 0 0.18 0.18 {}
T {twice the NMOS width for
the PMOS's lower
mobility} 6200 90 0 0 0.18 0.18 {}
T {drives the comparator
and about 20 fF in a few
ns} 6440 90 0 0 0.18 0.18 {}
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
N 140 -80 5820 -80 {}
N 220 300 300 300 {}
N 300 300 300 640 {}
N 300 640 4860 640 {}
N 500 220 500 190 {}
N 500 190 500 170 {}
N 380 220 460 220 {}
N 500 380 500 410 {}
N 500 410 500 430 {}
N 500 250 500 350 {}
N 500 300 460 300 {}
N 460 300 460 380 {}
N 460 380 460 680 {}
N 460 680 5120 680 {}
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
N 960 -40 5120 -40 {}
N 920 250 920 300 {}
N 1140 220 1140 190 {}
N 1140 190 1140 170 {}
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
N 1600 720 3920 720 {}
N 3920 720 4060 720 {}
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
N 1980 150 2400 150 {}
N 2400 150 2400 600 {}
N 2400 600 2940 600 {}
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
N 2180 220 2220 220 {}
N 2220 220 2220 60 {}
N 2220 60 3700 60 {}
N 3700 60 3700 220 {}
N 2540 220 2540 190 {}
N 2540 190 2540 170 {}
N 2540 250 2540 350 {}
N 2500 380 2460 380 {}
N 2460 380 2460 300 {}
N 2460 300 2540 300 {}
N 2540 410 2540 600 {}
N 2720 380 2720 410 {}
N 2720 410 2720 430 {}
N 2540 300 2720 300 {}
N 2720 300 2720 350 {}
N 2680 380 2680 640 {}
N 2720 300 2860 300 {}
N 2860 300 2860 380 {}
N 2860 380 2900 380 {}
N 2940 410 2940 600 {}
N 3180 220 3180 190 {}
N 3180 190 3180 170 {}
N 3180 500 3180 530 {}
N 3180 530 3180 550 {}
N 3140 500 3140 680 {}
N 3180 250 3180 470 {}
N 3140 220 3100 220 {}
N 2500 220 2460 220 {}
N 2460 220 2460 30 {}
N 2460 30 3100 30 {}
N 3100 30 3100 300 {}
N 3100 300 3180 300 {}
N 3300 220 3300 190 {}
N 3300 190 3300 170 {}
N 3340 -80 3340 220 {}
N 3300 250 3300 300 {}
N 3300 300 3180 300 {}
N 3460 300 3530 300 {}
N 2940 350 2940 120 {}
N 2940 120 3740 120 {}
N 3740 120 3740 190 {}
N 3740 190 3740 220 {}
N 3590 300 3960 300 {}
N 3960 300 4160 300 {}
N 3740 250 3740 300 {}
N 3840 300 3840 330 {}
N 3960 360 3960 580 {}
N 3960 580 4260 580 {}
N 4260 580 4260 300 {}
N 4200 100 4200 70 {}
N 4200 70 4200 50 {}
N 4160 -40 4160 100 {}
N 4200 500 4200 530 {}
N 4200 530 4200 550 {}
N 4160 680 4160 500 {}
N 4200 130 4200 190 {}
N 4200 410 4200 470 {}
N 4160 220 4160 380 {}
N 4200 250 4200 350 {}
N 4200 300 5120 300 {}
N 4640 300 4640 330 {}
N 4760 300 4760 330 {}
N 4900 420 4900 450 {}
N 4900 450 4900 470 {}
N 4900 300 4900 390 {}
N 4860 640 4860 420 {}
N 5160 100 5160 70 {}
N 5160 70 5160 50 {}
N 5120 -40 5120 100 {}
N 5160 500 5160 530 {}
N 5160 530 5160 550 {}
N 5120 680 5120 500 {}
N 5160 130 5160 190 {}
N 5160 410 5160 470 {}
N 5120 220 5120 380 {}
N 5160 250 5160 350 {}
N 5160 300 6000 300 {}
N 5600 300 5600 330 {}
N 5720 300 5720 330 {}
N 5860 180 5860 150 {}
N 5860 150 5860 130 {}
N 5820 -80 5820 180 {}
N 5860 210 5860 300 {}
N 6000 220 6000 380 {}
N 6040 250 6040 350 {}
N 6040 220 6040 190 {}
N 6040 190 6040 170 {}
N 6040 380 6040 410 {}
N 6040 410 6040 430 {}
N 6040 300 6240 300 {}
N 6140 300 6140 330 {}
N 6240 220 6240 380 {}
N 6280 250 6280 350 {}
N 6280 220 6280 190 {}
N 6280 190 6280 170 {}
N 6280 380 6280 410 {}
N 6280 410 6280 430 {}
N 6280 300 6480 300 {}
N 6480 220 6480 380 {}
N 6520 250 6520 350 {}
N 6520 220 6520 190 {}
N 6520 190 6520 170 {}
N 6520 380 6520 410 {}
N 6520 410 6520 430 {}
N 6520 300 6660 300 {}
C {lab_wire.sym} 280 300 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 500 170 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 550 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 300 0 0 {name=l5 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 780 170 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 430 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 170 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 860 300 0 0 {name=l9 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 1100 220 0 0 {name=l9a sig_type=std_logic lab=vbp}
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
C {lab_pin.sym} 2540 170 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 380 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2620 300 0 0 {name=l30 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2720 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 380 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 170 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 550 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2780 30 0 0 {name=l35 sig_type=std_logic lab=vgd}
C {lab_pin.sym} 3300 170 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3020 120 0 0 {name=l37 sig_type=std_logic lab=mid}
C {lab_pin.sym} 3840 390 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3780 300 0 0 {name=l39 sig_type=std_logic lab=in1}
C {lab_pin.sym} 3960 330 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 50 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4200 220 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4200 380 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 550 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4200 160 0 1 {name=l45 sig_type=std_logic lab=src1}
C {lab_wire.sym} 4200 440 0 1 {name=l46 sig_type=std_logic lab=sink1}
C {lab_wire.sym} 4420 300 0 0 {name=l47 sig_type=std_logic lab=out1}
C {lab_pin.sym} 4640 390 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4760 390 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4900 470 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5160 50 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5160 220 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5160 380 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5160 550 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5160 160 0 1 {name=l55 sig_type=std_logic lab=src2}
C {lab_wire.sym} 5160 440 0 1 {name=l56 sig_type=std_logic lab=sink2}
C {lab_wire.sym} 5380 300 0 0 {name=l57 sig_type=std_logic lab=out2}
C {lab_pin.sym} 5600 390 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5720 390 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5860 130 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6040 170 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6040 430 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6140 390 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 6100 300 0 0 {name=l64 sig_type=std_logic lab=out3}
C {lab_pin.sym} 6280 170 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6280 430 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 6380 300 0 0 {name=l67 sig_type=std_logic lab=out4}
C {lab_pin.sym} 6520 170 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6520 430 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 870 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 900 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 900 0 0 {name=l202 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 1140 930 0 0 {name=l203 sig_type=std_logic lab=sdly}
C {lab_pin.sym} 1140 1030 0 0 {name=l204 sig_type=std_logic lab=sdly}
C {lab_pin.sym} 1100 1060 0 0 {name=l205 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1140 1090 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1060 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 970 0 0 {name=l208 sig_type=std_logic lab=sdly}
C {lab_pin.sym} 1380 1030 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 870 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 900 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 900 0 0 {name=l212 sig_type=std_logic lab=sdly}
C {lab_pin.sym} 1540 930 0 0 {name=l213 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1540 1030 0 0 {name=l214 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1500 1060 0 0 {name=l215 sig_type=std_logic lab=sdly}
C {lab_pin.sym} 1540 1090 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1060 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 330 0 0 {name=l218 sig_type=std_logic lab=sg}
C {sg13g2_pr/cap_cmim.sym} 6140 700 0 0 {name=C_out3 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 6140 670 0 1 {name=l_c3a sig_type=std_logic lab=out3}
C {lab_pin.sym} 6140 730 0 1 {name=l_c3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6380 700 0 0 {name=C_out4 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 6380 670 0 1 {name=l_c4a sig_type=std_logic lab=out4}
C {lab_pin.sym} 6380 730 0 1 {name=l_c4b sig_type=std_logic lab=VSS}
T {20 fF on out3 and out4: the
buffers' drive into a few fF of gate
let one Newton iterate throw these
nodes up to 86 kV at a CLK edge;
with the MIM, at most about 65 V in
the same runs (design notes,
convergence of the clock path)} 6160 760 0 0 0.18 0.18 {}
