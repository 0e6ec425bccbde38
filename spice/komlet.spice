* KOMLET top level

.include bank.spice
.include dal_ctrl.spice

.subckt komlet VDD VSS EN XIN XOUT CLK READY

* BIAS
xbias VDD VSS EN vbp vbn en_i bias_ok xo_bias
* 3 pF of kit MIM more on each bias line, beside the 1.35 pF inside xo_bias:
* at the end of the ramp at ss XOUT peaks above VDD, its source device leaves
* saturation and its gate charge kicks vbp once a cycle; with 1.35 pF alone
* the dal run read 3.39 mV of ripple on vbp at ss, and 2.14 mV with 2 pF
* more, against 2 mV allowed (design review, bias lines; design notes)
xc_vbp vbp VDD cap_cmim w=45u l=45u m=1
xc_vbn vbn VSS cap_cmim w=45u l=45u m=1

* OSCILLATOR
xcore VDD VSS XIN XOUT vbp en_i xo_pierce
* window: the squarer's start window, which also clears the comparator's flip-flop
xsquarer VDD VSS XIN vbp vbn en_i CLK window xo_squarer

* AMPLITUDE
xdetector VDD VSS XIN vbp vbn en_i vpk vth xo_detector
xcomparator VDD VSS CLK vpk vth vbp vbn en_i trip window xo_comparator

* LOAD CONTROL
xctrl VDD VSS CLK bias_ok trip READY
+ load_n0 load_n1 load_n2 load_n3 load_n4 load_n5 load_n6 load_n7 load_n8 load_n9 load_n10 load_n11 load_n12 load_n13 load_n14 load_n15
+ load_n16 load_n17 load_n18 load_n19 load_n20 load_n21 load_n22 load_n23 load_n24 load_n25 load_n26 load_n27 load_n28 load_n29 load_n30 load_n31
+ load_n32 load_n33 load_n34 load_n35 load_n36 load_n37 load_n38 load_n39 load_n40 load_n41 load_n42 load_n43 load_n44 load_n45 load_n46 load_n47
+ load_n48 load_n49 load_n50 load_n51 load_n52 load_n53 load_n54 load_n55 load_n56 load_n57 load_n58 load_n59 load_n60 load_n61 load_n62 load_n63
+ dal_ctrl

* LOAD BANK
xbank VDD VSS XIN XOUT
+ load_n0 load_n1 load_n2 load_n3 load_n4 load_n5 load_n6 load_n7 load_n8 load_n9 load_n10 load_n11 load_n12 load_n13 load_n14 load_n15
+ load_n16 load_n17 load_n18 load_n19 load_n20 load_n21 load_n22 load_n23 load_n24 load_n25 load_n26 load_n27 load_n28 load_n29 load_n30 load_n31
+ load_n32 load_n33 load_n34 load_n35 load_n36 load_n37 load_n38 load_n39 load_n40 load_n41 load_n42 load_n43 load_n44 load_n45 load_n46 load_n47
+ load_n48 load_n49 load_n50 load_n51 load_n52 load_n53 load_n54 load_n55 load_n56 load_n57 load_n58 load_n59 load_n60 load_n61 load_n62 load_n63
+ bank

.ends
