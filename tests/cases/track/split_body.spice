* Body of the split head
.subckt sampling_head
+ VIN VBIAS VCLAMP IBIAS SCLK VOUT VDD VSS
Rs1 VIN A 150
C1 A VSS 200f
.ends sampling_head
