.SUBCKT th55_1 X A B C D E VDD VSS
*.PININFO X:O A:I B:I C:I D:I E:I VDD:B VSS:B
.ENDS
