.SUBCKT th44_1 X A B C D VDD VSS
*.PININFO X:O A:I B:I C:I D:I VDD:B VSS:B
.ENDS
