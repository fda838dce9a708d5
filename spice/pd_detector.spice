* powerdetect top level

.subckt pd_detector VDD VSS INP INN VCM THR IREF TEST TY FLAG

* BIAS
XBIAS VDD VSS IREF VBP VBN pd_bias

* SQUARER
XMUX VDD VSS TEST INP TY Y pd_testmux
XCORE VDD VSS INP INN Y OUTA OUTB GNA GNB GPA GPB VBP VBN pd_mult_core
XWELLS VDD VSS GNA GNB GPA GPB pd_mult_wells

* AVERAGER AND COMPARATOR
XAVG OUTA OUTB AVGA AVGB VSS pd_averager
XCMP VDD VSS AVGB AVGA THR VCM VBN FLAG pd_comparator

* WIRES BETWEEN THE BLOCKS
CWY Y VSS 20f
CWOA OUTA VSS 10f
CWOB OUTB VSS 10f
CWAA AVGA VSS 15f
CWAB AVGB VSS 15f
CWBP VBP VSS 30f
CWBN VBN VSS 40f

.ends pd_detector
