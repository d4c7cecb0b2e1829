* column: eight 3T pixels on shared RDR, RST and COL lines
.subckt column VDD VSS RDR RST COL SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7

* rows at 12 um pitch
xrow0 VDD VSS RDR RST SEL0 SN0 COL pixel
xrow1 VDD VSS RDR RST SEL1 SN1 COL pixel
xrow2 VDD VSS RDR RST SEL2 SN2 COL pixel
xrow3 VDD VSS RDR RST SEL3 SN3 COL pixel
xrow4 VDD VSS RDR RST SEL4 SN4 COL pixel
xrow5 VDD VSS RDR RST SEL5 SN5 COL pixel
xrow6 VDD VSS RDR RST SEL6 SN6 COL pixel
xrow7 VDD VSS RDR RST SEL7 SN7 COL pixel

* estimated wire loads
* Each line runs about 100 um of met1 past the eight rows, about 10 fF to substrate.
* These stand for wiring, not for a drawn capacitor, so they are plain capacitors.
cwire_rdr RDR VSS 10f
cwire_rst RST VSS 10f
cwire_col COL VSS 10f
.ends column
