v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 80 0 0 1 {name=p0 lab=VDD}
C {iopin.sym} 80 600 0 1 {name=p1 lab=VSS}
C {iopin.sym} 880 60 0 1 {name=p2 lab=XIN}
C {iopin.sym} 1340 60 0 0 {name=p3 lab=XOUT}
C {ipin.sym} 80 200 0 0 {name=p4 lab=load_n}
C {capa.sym} 910 100 0 0 {name=Cw_xin value=3f m=1}
C {capa.sym} 1280 100 0 0 {name=Cw_xout value=3f m=1}
C {capa.sym} 860 300 0 0 {name=Cw_bottom_in value=1f m=1}
C {capa.sym} 1300 300 0 0 {name=Cw_bottom_out value=1f m=1}
C {capa.sym} 700 510 0 0 {name=Cw_close value=2f m=1}
C {capa.sym} 1280 470 0 0 {name=Cw_lift value=2f m=1}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=C_in w=6.37u l=6.37u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C_out w=6.37u l=6.37u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 340 0 1 {name=M_switch_in w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 340 0 0 {name=M_switch_out w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 280 0 0 {name=M_close_n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 120 0 0 {name=M_close_p w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 280 0 0 {name=M_lift_n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 120 0 0 {name=M_lift_p w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} 80 -200 0 0 0.25 0.25 {}
T {One driver serves the XIN and XOUT units of the same index. load_n low closes both.} 80 -160 0 0 0.25 0.25 {}
T {An open plate follows its pin, and its mean settles near the pin's amplitude because the switch conducts on the plate's negative peaks. A hold path of 10 Gohm or more cannot pull it to VSS against that, so closing a branch still moves the pin's DC level.} 80 -120 0 0 0.25 0.25 {}
T {driver pull-up, long for low off
current. It only charges two small
gates within a 61 us step} 300 95 0 0 0.18 0.18 {}
T {driver, close = not load_n.
Minimum length for the lowest off
current, as for the switch} 300 255 0 0 0.18 0.18 {}
T {lifts both switch sources to VDD
when open, long for low off
current} 680 95 0 0 0.18 0.18 {}
T {grounds both switch sources when
closed. The two units' currents
are in antiphase, so it carries
little} 680 255 0 0 0.18 0.18 {}
T {unit MIM of about 62 fF, top plate on the pin.
The closed bank reads 3.75 pF at the settled
amplitude (rn bench, tt), within 2% of 3.7 pF;
a smaller unit raises the start-up ratio} 860 -70 0 0 0.18 0.18 {}
T {same unit on XOUT} 1330 195 0 0 0.18 0.18 {}
T {switch, source lifted to VDD while open so that its gate
sits below the plate. Minimum length, because the halo
implants make the shortest lv NMOS the least leaky} 860 480 0 0 0.18 0.18 {}
T {same switch on XOUT} 1120 520 0 0 0.18 0.18 {}
T {wire load estimate, gate line to both halves} 720 540 0 0 0.18 0.18 {}
T {wire load estimate, source
line to both halves} 1300 500 0 0 0.18 0.18 {}
T {wire load estimate} 850 150 0 0 0.18 0.18 {}
T {wire load estimate} 1300 140 0 0 0.18 0.18 {}
T {wire load estimate} 760 350 0 0 0.18 0.18 {}
T {wire load estimate} 1320 350 0 0 0.18 0.18 {}
N 80 0 580 0 {}
N 80 600 1280 600 {}
N 80 200 160 200 {}
N 160 120 160 280 {}
N 200 150 200 250 {}
N 200 0 200 90 {}
N 200 90 200 120 {}
N 200 280 200 310 {}
N 200 310 200 600 {}
N 540 120 540 280 {}
N 580 150 580 250 {}
N 580 0 580 90 {}
N 580 90 580 120 {}
N 580 280 580 310 {}
N 580 310 580 600 {}
N 200 200 540 200 {}
N 520 200 520 460 {}
N 520 460 1080 460 {}
N 580 200 840 200 {}
N 840 200 840 420 {}
N 840 420 1280 420 {}
N 1000 340 1160 340 {}
N 1080 340 1080 460 {}
N 960 370 960 420 {}
N 1200 370 1200 420 {}
N 960 230 960 310 {}
N 1200 230 1200 310 {}
N 880 60 960 60 {}
N 960 60 960 170 {}
N 1200 170 1200 60 {}
N 1200 60 1340 60 {}
N 700 460 700 480 {}
N 700 540 700 600 {}
N 1280 420 1280 440 {}
N 1280 500 1280 600 {}
N 910 60 910 70 {}
N 1280 60 1280 70 {}
N 960 270 860 270 {}
N 1200 270 1300 270 {}
C {lab_wire.sym} 500 200 0 0 {name=l1 sig_type=std_logic lab=close}
C {lab_wire.sym} 700 200 0 0 {name=l2 sig_type=std_logic lab=lift}
C {lab_wire.sym} 960 250 0 1 {name=l3 sig_type=std_logic lab=bottom_in}
C {lab_wire.sym} 1200 250 0 1 {name=l4 sig_type=std_logic lab=bottom_out}
C {lab_pin.sym} 960 340 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 340 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 330 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 330 0 1 {name=l10 sig_type=std_logic lab=VSS}
