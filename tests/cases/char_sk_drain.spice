* Stand-in shared-keeper leaf as char_sk.spice, with 1 Gohm from VDD to VSS
.subckt olka_c2sk_1 A B P Q Z VDD VSS
.model switch sw vt=0.6 vh=0.05 ron=100 roff=1e12
EZ Z VSS A VSS 1
CA A VSS 1f
CB B VSS 1f
CP P VSS 2f
SP P pbig VDD Z switch
CPB pbig VSS 50f
CQ Q VSS 2f
SQ Q qbig Z VSS switch
CQB qbig VSS 50f
RD VDD VSS 1g
.ends
