* 32.768 kHz tuning-fork crystal and its board, for benches only

* CRYSTAL
* A sine burst in series with the motional arm pre-charges it: at resonance the
* current grows by kick / (2 Lm fs) a cycle, so the burst is sized for im0 (A peak)
* after kick_cycles cycles, and it ends on a zero crossing. Run it while the pins
* are still held at VSS.
* A bench may also let the motional current fall to the fraction keep between
* keep_from and keep_to, through a resistance added to the arm over that time.
* This stands for a power-down far longer than the bench can simulate.
* gear_loss is the loss that the integration itself puts in the arm at the
* bench's step (benches/timestep.inc); Rm gives the rest, so that the arm's
* whole loss is the ESR.
.subckt crystal XIN XOUT fs=32768 esr=60k cm=2.5f c0=1p im0=0 kick_cycles=4 keep=1 keep_from=0 keep_to=0 gear_loss=0
.param lm={1/(4*3.14159265359**2*fs*fs*cm)}
.param kick={im0*2*lm*fs/kick_cycles}
.param rkeep={2*lm*ln(1/keep)/max(keep_to - keep_from, 1e-9)}
Lm XIN m1 {lm}
Cm m1 m2 {cm}
Rm m2 m3 {esr - gear_loss}
Vmotional m3 m4 0
Bkeep m4 m5 V = (time > {keep_from} && time < {keep_to}) ? {rkeep}*i(Vmotional) : 0
Bkick m5 XOUT V = (time < {kick_cycles/fs}) ? {kick}*sin(6.28318530718*{fs}*time) : 0
C0 XIN XOUT {c0}
.ends

* BOARD
* Package and board per pin, the pins' mutual capacitance and the kit's ESD pair.
.subckt board XIN XOUT VDD VSS
Cpad_in XIN VSS 0.3p
Cpad_out XOUT VSS 0.3p
Cmutual XIN XOUT 0.2p
Xesd_in_p VDD XIN VSS diodevdd_2kv m=1
Xesd_in_n VDD XIN VSS diodevss_2kv m=1
Xesd_out_p VDD XOUT VSS diodevdd_2kv m=1
Xesd_out_n VDD XOUT VSS diodevss_2kv m=1
.ends
