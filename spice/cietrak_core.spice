* --------------------------------------------------------------------------
* cietrak_core.spice    Analog core: arrays, bit slices, switches, comparator
* --------------------------------------------------------------------------

.include inverter.spice
.include nand2.spice
.include nor2.spice

.subckt cietrak_core VINP VINN VREF VCM CLK TRACK FIRE SPEED
+ C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 DECISION VDD VSS

* ---- Control input buffers ------------------------------------------------

xclk1   CLK     clk_n   VDD VSS inverter
xclk2   clk_n   clk_b   VDD VSS inverter wn=0.84 wp=1.68
xfire1  FIRE    fire_n  VDD VSS inverter
xfire2  fire_n  fire_b  VDD VSS inverter wn=0.84 wp=1.68

* SPEED gates the fast driver segments and the comparator's
xspd1   SPEED   speed_n VDD VSS inverter
xspd2   speed_n speed_b VDD VSS inverter

* TRACK starts the phase generator
xtrk1   TRACK   track_n VDD VSS inverter
xtrk2   track_n t0      VDD VSS inverter wn=0.84 wp=1.68

* code bits: the first stage serves the negative array, the second the positive
xc9a C9 nc9 VDD VSS inverter
xc9b nc9 pc9 VDD VSS inverter
xc8a C8 nc8 VDD VSS inverter
xc8b nc8 pc8 VDD VSS inverter
xc7a C7 nc7 VDD VSS inverter
xc7b nc7 pc7 VDD VSS inverter
xc6a C6 nc6 VDD VSS inverter
xc6b nc6 pc6 VDD VSS inverter
xc5a C5 nc5 VDD VSS inverter
xc5b nc5 pc5 VDD VSS inverter
xc4a C4 nc4 VDD VSS inverter
xc4b nc4 pc4 VDD VSS inverter
xc3a C3 nc3 VDD VSS inverter
xc3b nc3 pc3 VDD VSS inverter
xc2a C2 nc2 VDD VSS inverter
xc2b nc2 pc2 VDD VSS inverter
xc1a C1 nc1 VDD VSS inverter
xc1b nc1 pc1 VDD VSS inverter
xc0a C0 nc0 VDD VSS inverter
xc0b nc0 pc0 VDD VSS inverter

* ---- Phase generator ------------------------------------------------------
* One TRACK edge sequences the hand-over. On the falling edge the vcm
* switches open first, the sample switches about six slow gate delays
* later, and the drivers only once the sample switches are off. The
* rising edge undoes it in the reverse order.

xdel1 t0   d1   VDD VSS inverter l=0.5
xdel2 d1   d2   VDD VSS inverter l=0.5
xdel3 d2   d3   VDD VSS inverter l=0.5
xdel4 d3   d4   VDD VSS inverter l=0.5
xdel5 d4   d5   VDD VSS inverter l=0.5
xdel6 d5   tdel VDD VSS inverter l=0.5

* sample switches follow the delayed edge
xson1 tdel     sample_n  VDD VSS inverter wn=1.68 wp=3.36
xson2 sample_n sample_on VDD VSS inverter wn=6 wp=12

* vcm switches: on only while both edges agree
xvcm1 t0 tdel vcm_n  VDD VSS nand2
xvcm2 vcm_n   vcm_on VDD VSS inverter wn=0.84 wp=1.68

* drivers: enabled only while TRACK and the sample switches are both off
xen1  t0 tdel enable VDD VSS nor2
xen2  enable   enable_n VDD VSS inverter wn=0.84 wp=1.68
xen3  enable_n drv_en   VDD VSS inverter wn=2 wp=4
xen4  enable   drv_enb  VDD VSS inverter wn=2 wp=4

* fast segments: enabled with the drivers, only while SPEED is high
xfs1  enable_n speed_n fast VDD VSS nor2
xfs2  fast     fast_n   VDD VSS inverter wn=0.84 wp=1.68
xfs3  fast_n   fast_en  VDD VSS inverter wn=2 wp=4
xfs4  fast     fast_enb VDD VSS inverter wn=2 wp=4

* ---- Positive array -------------------------------------------------------

xdacp topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd VSS cap_dac
xslp  VINP bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+     nc9 nc8 nc7 nc6 nc5 nc4 nc3 nc2 nc1 nc0
+     sample_on drv_en drv_enb fast_en fast_enb VREF VDD VSS bit_slices
xvp   topp VCM vcm_on VDD VSS vcm_switch

* ---- Negative array -------------------------------------------------------

xdacn topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd VSS cap_dac
xsln  VINN bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd
+     pc9 pc8 pc7 pc6 pc5 pc4 pc3 pc2 pc1 pc0
+     sample_on drv_en drv_enb fast_en fast_enb VREF VDD VSS bit_slices
xvn   topn VCM vcm_on VDD VSS vcm_switch

* ---- Comparator -----------------------------------------------------------
* TOPN drives the positive input, so a 1 means the input is above the DAC.

xcmp  topn topp clk_b fire_b speed_b outp outn VDD VSS comparator

xout1 outp dec_n    VDD VSS inverter
xout2 dec_n DECISION VDD VSS inverter wn=0.84 wp=1.68

* matching load on the other output
xoutn outn outn_load VDD VSS inverter

* ---- Decoupling -----------------------------------------------------------
* MOS capacitors, about 100 pF on VREF and 23 pF on VCM at typical.

xdref0  VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref1  VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref2  VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref3  VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref4  VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref5  VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref6  VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref7  VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref8  VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref9  VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref10 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref11 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdref12 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60

xdcm0   VSS VCM  VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdcm1   VSS VCM  VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60
xdcm2   VSS VCM  VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=20 ad=14.5 as=14.5 pd=60 ps=60

* ---- Estimated wire loads -------------------------------------------------
* 0.1 fF/um of routing. The arrays' own wiring, top-plate grid and bit-line
* buses, is in their extraction; only the routes between the blocks are here.

* top plate: the DAC's TOP port to the comparator and both switches, ~100 um
cwtp   topp      VSS 10f
cwtn   topn      VSS 10f
cwvp   VINP VSS 60f
cwvn   VINN VSS 60f

* bit lines: each slice's output to its bus port at the DAC's left edge, ~30 um
cwbp9  bp9 VSS 3f
cwbp8  bp8 VSS 3f
cwbp7  bp7 VSS 3f
cwbp6  bp6 VSS 3f
cwbp5  bp5 VSS 3f
cwbp4  bp4 VSS 3f
cwbp3  bp3 VSS 3f
cwbp2  bp2 VSS 3f
cwbp1  bp1 VSS 3f
cwbp0  bp0 VSS 3f
cwbpd  bpd VSS 3f
cwbn9  bn9 VSS 3f
cwbn8  bn8 VSS 3f
cwbn7  bn7 VSS 3f
cwbn6  bn6 VSS 3f
cwbn5  bn5 VSS 3f
cwbn4  bn4 VSS 3f
cwbn3  bn3 VSS 3f
cwbn2  bn2 VSS 3f
cwbn1  bn1 VSS 3f
cwbn0  bn0 VSS 3f
cwbnd  bnd VSS 3f

cwson  sample_on VSS 30f
cwen   drv_en    VSS 30f
cwenb  drv_enb   VSS 30f
cwfe   fast_en   VSS 30f
cwfeb  fast_enb  VSS 30f
cwspd  speed_b   VSS 5f
cwvcm  vcm_on    VSS 10f
cwclk  clk_b     VSS 10f
cwfire fire_b    VSS 10f
cwdec  DECISION  VSS 10f

.ends cietrak_core
