* The cells of bench response
* pd_mult_core
.subckt pd_mult_core VDD VSS XP XN Y OUTA OUTB GNA GNB GPA GPB VBP VBN
.ends
* pd_bias
.subckt pd_bias VDD VSS IREF VBP VBN
.ends
