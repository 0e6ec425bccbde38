v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 170 0 1 {name=p0 lab=VDD}
C {iopin.sym} 100 430 0 1 {name=p1 lab=VSS}
C {ipin.sym} 100 300 0 0 {name=p2 lab=CLK}
C {ipin.sym} 840 380 0 0 {name=p3 lab=vpk}
C {ipin.sym} 840 580 0 0 {name=p4 lab=vth}
C {ipin.sym} 1560 220 0 0 {name=p5 lab=vbp}
C {ipin.sym} 840 500 0 0 {name=p6 lab=vbn}
C {ipin.sym} 560 300 0 0 {name=p7 lab=en_i}
C {opin.sym} 7800 300 0 0 {name=p8 lab=trip}
C {ipin.sym} 100 -400 0 0 {name=p9 lab=hold}
C {capa.sym} 1480 360 0 0 {name=Cw_o1 value=1f m=1}
C {capa.sym} 2020 360 0 0 {name=Cw_o2 value=1f m=1}
C {capa.sym} 2240 360 0 0 {name=Cw_d value=2f m=1}
C {capa.sym} 2820 390 0 0 {name=Cw_m1 value=2f m=1}
C {capa.sym} 3440 390 0 0 {name=Cw_m2 value=2f m=1}
C {capa.sym} 4180 390 0 0 {name=Cw_m3 value=2f m=1}
C {capa.sym} 5380 390 0 0 {name=Cw_s1 value=2f m=1}
C {capa.sym} 6240 390 0 0 {name=Cw_s2 value=2f m=1}
C {capa.sym} 6620 390 0 0 {name=Cw_s3 value=2f m=1}
C {capa.sym} 7680 360 0 0 {name=Cw_trip value=2f m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M_tail w=0.15u l=75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 380 0 0 {name=M_in_pk w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 380 0 1 {name=M_in_th w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 220 0 1 {name=M_ld1 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 220 0 0 {name=M_ld2 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 220 0 0 {name=M_o1_off w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 220 0 0 {name=M_en_p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 380 0 0 {name=M_en_n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=M_g_p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 220 0 0 {name=M_g_lim w=0.15u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 380 0 0 {name=M_g_sink w=0.15u l=150u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 420 0 0 {name=M_o2_off w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 220 0 0 {name=M_d_p w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 380 0 0 {name=M_d_n w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M_c1p w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=M_c1n w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=M_c2p w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=M_c2n w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M_t1n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 300 2 0 {name=M_t1p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 220 0 0 {name=M_m1p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 380 0 0 {name=M_m1n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 220 0 0 {name=M_m2p w=0.15u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 380 0 0 {name=M_m2n w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 300 0 1 {name=M_t2n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 300 2 1 {name=M_t2p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 300 0 1 {name=M_t3n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 300 2 1 {name=M_t3p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 220 0 0 {name=M_s1pa w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 220 0 0 {name=M_s1pb w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 380 0 0 {name=M_s1na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 500 0 1 {name=M_s1nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6460 220 0 0 {name=M_s2p w=0.15u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6460 380 0 0 {name=M_s2n w=0.15u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6960 300 0 0 {name=M_t4n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 300 2 0 {name=M_t4p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7580 220 0 0 {name=M_op w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7580 380 0 0 {name=M_on w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 220 0 0 {name=M_m2pb w=0.15u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 500 0 1 {name=M_m2nb w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3020 500 0 0 {name=C_m1 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3560 500 0 0 {name=C_m2 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4060 500 0 1 {name=C_m3 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5580 500 0 0 {name=C_s1 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6120 500 0 1 {name=C_s2 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6820 500 0 0 {name=C_s3 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -520 0 0 {name=M_run_pa w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M_run_pb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=M_run_na w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -280 0 1 {name=M_run_nb w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} 100 -900 0 0 0.25 0.25 {}
T {A low-current preamplifier and gain stage compare vpk with vth continuously, and a static master-slave flip-flop samples the result on the falling edge of CLK. trip is asserted when vpk is below vth and changes only just after a falling CLK edge.} 100 -860 0 0 0.25 0.25 {}
T {No dynamic node and no regenerative latch decides on the analog input: the flip-flop sees a settled logic level in every cycle but the one in which the input crosses.} 100 -820 0 0 0.25 0.25 {}
T {The gates on the high-impedance nodes o1 and o2 are minimum-width devices, so their gate current stays far below the stage currents. M_d_p and M_d_n are 1 and 2 um long, so that the edge on d stays slow enough for the solver.} 100 -780 0 0 0.25 0.25 {}
T {The flip-flop's nodes carry about 20 fF of MIM each, and each latch closes its loop through 8 um long devices (M_m2p, M_m2n, M_m2pb, M_m2nb, M_s2p and M_s2n), which the transmission gates override. With 0.13 um devices there, one time step could land a latch in its other state while its clock phase held it, which showed up as trip pulses of 1 ns to 7 us.} 100 -740 0 0 0.25 0.25 {}
T {run, the NOR of en_b and the squarer's start window (hold), clears both latches, so trip stays low until the first CLK edge after the window: in a supply ramp with EN tied high the flip-flop powered up set.} 100 -700 0 0 0.25 0.25 {}
T {local clock, 2 um long: with
C_ckb its edge is slow enough
for the solver (design notes)} 140 60 0 0 0.18 0.18 {}
T {as M_c1p} 140 460 0 0 0.18 0.18 {}
T {as M_c1p, into C_ckd} 340 110 0 0 0.18 0.18 {}
T {as M_c1p} 340 460 0 0 0.18 0.18 {}
T {NOR of en_b and hold,
minimum size: logic
levels only} 360 -560 0 0 0.18 0.18 {}
T {series PMOS
of the NOR} 360 -420 0 0 0.18 0.18 {}
T {NOR
pull-down on
hold} 120 -250 0 0 0.18 0.18 {}
T {NOR
pull-down on
en_b} 500 -250 0 0 0.18 0.18 {}
T {enable inverter} 600 110 0 0 0.18 0.18 {}
T {enable inverter} 600 460 0 0 0.18 0.18 {}
T {mirror load} 860 110 0 0 0.18 0.18 {}
T {mirror load, o1 falls
when vpk is below vth} 1100 60 0 0 0.18 0.18 {}
T {4 um2 for about 1 mV
of offset sigma} 860 420 0 0 0.18 0.18 {}
T {matched to M_in_pk} 1300 420 0 0 0.18 0.18 {}
T {about 10 nA} 980 530 0 0 0.18 0.18 {}
T {holds o1 high while
disabled} 1400 110 0 0 0.18 0.18 {}
T {wire load
estimate} 1500 400 0 0 0.18 0.18 {}
T {minimum gate on o1} 1820 40 0 0 0.18 0.18 {}
T {about 16 nA, shields M_g_p
from o2} 1820 160 0 0 0.18 0.18 {}
T {about 5 nA,
below the
M_g_lim limit} 1730 460 0 0 0.18 0.18 {}
T {holds o2 low while
disabled} 1930 490 0 0 0.18 0.18 {}
T {wire load
estimate} 2040 400 0 0 0.18 0.18 {}
T {d is low once
tripped} 2080 110 0 0 0.18 0.18 {}
T {d is low once
tripped} 2080 460 0 0 0.18 0.18 {}
T {wire load
estimate} 2260 400 0 0 0.18 0.18 {}
T {master input, open
while CLK is high} 2340 360 0 0 0.18 0.18 {}
T {master input, open
while CLK is high} 2600 190 0 0 0.18 0.18 {}
T {wire load
estimate} 2840 430 0 0 0.18 0.18 {}
T {about 20 fF, holds the latch state} 2660 540 0 0 0.18 0.18 {}
T {master} 3140 110 0 0 0.18 0.18 {}
T {master} 3140 460 0 0 0.18 0.18 {}
T {wire load
estimate} 3460 430 0 0 0.18 0.18 {}
T {about 20 fF, holds the latch state} 3220 540 0 0 0.18 0.18 {}
T {NAND with run, 8 um
long: a weak keeper} 3640 70 0 0 0.18 0.18 {}
T {NAND with run} 3810 350 0 0 0.18 0.18 {}
T {NAND with run} 3780 540 0 0 0.18 0.18 {}
T {NAND with run} 4000 110 0 0 0.18 0.18 {}
T {about 20 fF, holds the latch state} 4080 540 0 0 0.18 0.18 {}
T {wire load
estimate} 4200 430 0 0 0.18 0.18 {}
T {master loop, closed
while CLK is low} 4460 360 0 0 0.18 0.18 {}
T {master loop, closed
while CLK is low} 4720 190 0 0 0.18 0.18 {}
T {slave input, open
while CLK is low} 4900 360 0 0 0.18 0.18 {}
T {slave input, open
while CLK is low} 5160 190 0 0 0.18 0.18 {}
T {wire load
estimate} 5400 430 0 0 0.18 0.18 {}
T {about 20 fF, holds the latch state} 5220 540 0 0 0.18 0.18 {}
T {NAND with en_i, clears
trip while disabled} 5700 70 0 0 0.18 0.18 {}
T {NAND with run} 5870 350 0 0 0.18 0.18 {}
T {NAND with run} 5840 540 0 0 0.18 0.18 {}
T {NAND with run} 6060 110 0 0 0.18 0.18 {}
T {about 20 fF, holds the latch state} 6140 540 0 0 0.18 0.18 {}
T {wire load
estimate} 6260 430 0 0 0.18 0.18 {}
T {slave keeper,
8 um long} 6400 110 0 0 0.18 0.18 {}
T {slave feedback} 6400 460 0 0 0.18 0.18 {}
T {wire load
estimate} 6640 430 0 0 0.18 0.18 {}
T {about 20 fF, holds the latch state} 6460 540 0 0 0.18 0.18 {}
T {slave loop, closed
while CLK is high} 6900 360 0 0 0.18 0.18 {}
T {slave loop, closed
while CLK is high} 7160 190 0 0 0.18 0.18 {}
T {output buffer, 2 um long
into C_trip, as M_c1p} 7520 80 0 0 0.18 0.18 {}
T {as M_op} 7520 460 0 0 0.18 0.18 {}
T {wire load
estimate} 7700 400 0 0 0.18 0.18 {}
N 180 220 180 380 {}
N 220 250 220 350 {}
N 220 220 220 190 {}
N 220 190 220 170 {}
N 220 170 100 170 {}
N 220 380 220 410 {}
N 220 410 220 430 {}
N 220 430 100 430 {}
N 100 300 180 300 {}
N 220 300 380 300 {}
N 300 300 300 -120 {}
N 300 -120 7300 -120 {}
N 380 220 380 380 {}
N 420 250 420 350 {}
N 420 220 420 190 {}
N 420 190 420 170 {}
N 420 380 420 410 {}
N 420 410 420 430 {}
N 420 300 480 300 {}
N 480 300 480 720 {}
N 480 720 6940 720 {}
N 640 220 640 380 {}
N 680 250 680 350 {}
N 680 220 680 190 {}
N 680 190 680 170 {}
N 680 380 680 410 {}
N 680 410 680 430 {}
N 560 300 640 300 {}
N 600 300 600 -80 {}
N 600 -80 1360 -80 {}
N 680 300 740 300 {}
N 740 300 740 680 {}
N 740 680 1880 680 {}
N 320 -520 320 -550 {}
N 320 -550 320 -570 {}
N 320 -280 320 -250 {}
N 320 -250 320 -230 {}
N 440 -280 440 -250 {}
N 440 -250 440 -230 {}
N 320 -490 320 -430 {}
N 320 -370 320 -310 {}
N 100 -400 280 -400 {}
N 200 -400 200 -280 {}
N 200 -280 280 -280 {}
N 740 300 740 -600 {}
N 740 -600 240 -600 {}
N 240 -600 240 -520 {}
N 240 -520 280 -520 {}
N 740 -280 480 -280 {}
N 320 -340 440 -340 {}
N 440 -340 440 -310 {}
N 440 -340 5980 -340 {}
N 1000 220 1000 190 {}
N 1000 190 1000 170 {}
N 1240 220 1240 190 {}
N 1240 190 1240 170 {}
N 1040 220 1200 220 {}
N 1000 280 1120 280 {}
N 1120 280 1120 220 {}
N 840 380 960 380 {}
N 840 580 1280 580 {}
N 1280 580 1280 380 {}
N 1000 250 1000 350 {}
N 1240 250 1240 350 {}
N 1000 410 1000 440 {}
N 1000 440 1240 440 {}
N 1240 440 1240 410 {}
N 1120 500 1120 530 {}
N 1120 530 1120 550 {}
N 1120 440 1120 470 {}
N 840 500 1080 500 {}
N 880 500 880 640 {}
N 880 640 1680 640 {}
N 1400 220 1400 190 {}
N 1400 190 1400 170 {}
N 1360 -80 1360 220 {}
N 1240 300 1620 300 {}
N 1620 300 1620 100 {}
N 1620 100 1680 100 {}
N 1400 250 1400 300 {}
N 1480 300 1480 330 {}
N 1720 100 1720 70 {}
N 1720 70 1720 50 {}
N 1560 220 1680 220 {}
N 1720 130 1720 190 {}
N 1720 380 1720 410 {}
N 1720 410 1720 430 {}
N 1680 640 1680 380 {}
N 1720 250 1720 350 {}
N 1920 420 1920 450 {}
N 1920 450 1920 470 {}
N 1880 680 1880 420 {}
N 1720 300 2120 300 {}
N 1920 300 1920 390 {}
N 2020 300 2020 330 {}
N 2120 220 2120 380 {}
N 2160 250 2160 350 {}
N 2160 220 2160 190 {}
N 2160 190 2160 170 {}
N 2160 380 2160 410 {}
N 2160 410 2160 430 {}
N 2160 300 2340 300 {}
N 2340 300 2340 270 {}
N 2340 270 2420 270 {}
N 2240 300 2240 330 {}
N 2420 270 2700 270 {}
N 2420 330 2700 330 {}
N 2380 720 2380 300 {}
N 2740 -120 2740 300 {}
N 2700 330 3180 330 {}
N 2820 330 2820 360 {}
N 3020 330 3020 470 {}
N 3180 220 3180 380 {}
N 3220 250 3220 350 {}
N 3220 220 3220 190 {}
N 3220 190 3220 170 {}
N 3220 380 3220 410 {}
N 3220 410 3220 430 {}
N 3220 300 3680 300 {}
N 3440 300 3440 360 {}
N 3560 300 3560 470 {}
N 3720 220 3720 190 {}
N 3720 190 3720 170 {}
N 3720 500 3720 530 {}
N 3720 530 3720 550 {}
N 3960 220 3960 190 {}
N 3960 190 3960 170 {}
N 3680 220 3680 380 {}
N 3720 250 3720 350 {}
N 3720 410 3720 470 {}
N 3920 -340 3920 220 {}
N 3920 220 3920 500 {}
N 3920 500 3760 500 {}
N 3960 250 3960 300 {}
N 3960 300 3720 300 {}
N 3960 300 4460 300 {}
N 4460 300 4460 270 {}
N 4460 270 4540 270 {}
N 4060 300 4060 470 {}
N 4180 300 4180 360 {}
N 4540 270 4820 270 {}
N 4540 330 4820 330 {}
N 4500 720 4500 300 {}
N 4860 -120 4860 300 {}
N 4680 330 4680 600 {}
N 4680 600 3100 600 {}
N 3100 600 3100 330 {}
N 3260 300 3260 20 {}
N 3260 20 4900 20 {}
N 4900 20 4900 270 {}
N 4900 270 4980 270 {}
N 4980 270 5260 270 {}
N 4980 330 5260 330 {}
N 4940 720 4940 300 {}
N 5300 -120 5300 300 {}
N 5260 330 5740 330 {}
N 5380 330 5380 360 {}
N 5580 330 5580 470 {}
N 5780 220 5780 190 {}
N 5780 190 5780 170 {}
N 5780 500 5780 530 {}
N 5780 530 5780 550 {}
N 6020 220 6020 190 {}
N 6020 190 6020 170 {}
N 5740 220 5740 380 {}
N 5780 250 5780 350 {}
N 5780 410 5780 470 {}
N 5980 -340 5980 220 {}
N 5980 220 5980 500 {}
N 5980 500 5820 500 {}
N 6020 250 6020 300 {}
N 6020 300 5780 300 {}
N 6020 300 6440 300 {}
N 6120 300 6120 470 {}
N 6240 300 6240 360 {}
N 6440 220 6440 380 {}
N 6480 250 6480 350 {}
N 6480 220 6480 190 {}
N 6480 190 6480 170 {}
N 6480 380 6480 410 {}
N 6480 410 6480 430 {}
N 6480 300 6900 300 {}
N 6900 300 6900 270 {}
N 6900 270 6980 270 {}
N 6620 300 6620 360 {}
N 6820 300 6820 470 {}
N 6980 270 7260 270 {}
N 6980 330 7260 330 {}
N 6940 720 6940 300 {}
N 7300 -120 7300 300 {}
N 7120 330 7120 600 {}
N 7120 600 5660 600 {}
N 5660 600 5660 330 {}
N 6060 300 6060 20 {}
N 6060 20 7520 20 {}
N 7520 20 7520 300 {}
N 7520 300 7560 300 {}
N 7560 220 7560 380 {}
N 7600 250 7600 350 {}
N 7600 220 7600 190 {}
N 7600 190 7600 170 {}
N 7600 380 7600 410 {}
N 7600 410 7600 430 {}
N 7600 300 7800 300 {}
N 7680 300 7680 330 {}
C {lab_wire.sym} 260 300 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 170 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 430 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 460 300 0 0 {name=l4 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 680 170 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 430 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 720 300 0 0 {name=l7 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 -570 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -400 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -230 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 320 -460 0 0 {name=l12 sig_type=std_logic lab=run_m}
C {lab_wire.sym} 600 -340 0 0 {name=l13 sig_type=std_logic lab=run}
C {lab_pin.sym} 1000 170 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 380 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 380 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 320 0 1 {name=l18 sig_type=std_logic lab=d1}
C {lab_wire.sym} 1180 440 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 550 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 170 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 390 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1560 300 0 0 {name=l23 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1720 50 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 220 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1720 160 0 1 {name=l26 sig_type=std_logic lab=g_mid}
C {lab_pin.sym} 1720 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 470 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 390 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1800 300 0 0 {name=l30 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2160 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 430 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 390 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2200 300 0 0 {name=l34 sig_type=std_logic lab=d}
C {lab_pin.sym} 2420 300 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 420 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 530 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2920 330 0 0 {name=l39 sig_type=std_logic lab=m1}
C {lab_pin.sym} 3220 170 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 430 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3440 420 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3560 530 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3340 300 0 0 {name=l44 sig_type=std_logic lab=m2}
C {lab_pin.sym} 3720 170 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720 380 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 550 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 170 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3720 440 0 1 {name=l49 sig_type=std_logic lab=mm}
C {lab_pin.sym} 4060 530 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 420 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4100 300 0 0 {name=l52 sig_type=std_logic lab=m3}
C {lab_pin.sym} 4540 300 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 300 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4980 300 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5260 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 420 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5580 530 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5480 330 0 0 {name=l59 sig_type=std_logic lab=s1}
C {lab_pin.sym} 5780 170 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5780 380 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 550 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 170 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 5780 440 0 1 {name=l64 sig_type=std_logic lab=sm}
C {lab_pin.sym} 6120 530 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6240 420 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 6180 300 0 0 {name=l67 sig_type=std_logic lab=s2}
C {lab_pin.sym} 6480 170 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6480 430 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6620 420 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 530 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 6540 300 0 0 {name=l72 sig_type=std_logic lab=s3}
C {lab_pin.sym} 6980 300 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7260 300 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7600 170 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7600 430 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7680 390 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=C_ckb model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 260 770 0 1 {name=l_cka sig_type=std_logic lab=ckb}
C {lab_pin.sym} 260 830 0 1 {name=l_ckb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 800 0 0 {name=C_ckd model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l_cda sig_type=std_logic lab=ckd}
C {lab_pin.sym} 460 830 0 1 {name=l_cdb sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7640 800 0 0 {name=C_trip model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 7640 770 0 1 {name=l_cta sig_type=std_logic lab=trip}
C {lab_pin.sym} 7640 830 0 1 {name=l_ctb sig_type=std_logic lab=VSS}
T {about 20 fF each on ckb, ckd and trip: with minimum
drivers into a few fF, one Newton iterate threw these
nodes hundreds of volts at a CLK edge (design notes,
convergence of the clock path)} 100 880 0 0 0.18 0.18 {}
