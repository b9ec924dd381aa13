.SUBCKT th44m_1 X A B C D SLEEP VDD VSS
*.PININFO X:O A:I B:I C:I D:I SLEEP:I VDD:B VSS:B
.ENDS
