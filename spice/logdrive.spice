* logdrive: regulator, drivers, column and column load
.subckt logdrive VDD VSS EN MODE LIN LOG IBIAS VREF ERST RDRX RSTX
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 ERDR COL
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7

xreg VDD VSS EN MODE LIN LOG IBIAS VREF RDRX ERDR BN erdr_regulator
xrdr VDD VSS RDRX LIN LOG ERDR RDR rdr_driver
xrst VDD VSS RSTX LIN LOG ERST RST rst_driver
xcol VDD VSS RDR RST COL SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 column
xload COL BN MODE VSS column_load
.ends logdrive
