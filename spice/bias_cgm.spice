* bias_cgm: STUB, to be replaced
.subckt bias_cgm VBP VBC VBSF VBN VDD VSS
xr1 VDD VBP VSS rppd w=1u l=5u
xr2 VBP VBC VSS rppd w=1u l=5u
xr3 VBC VBSF VSS rppd w=1u l=5u
xr4 VBSF VBN VSS rppd w=1u l=5u
xr5 VBN VSS VSS rppd w=1u l=5u
.ends bias_cgm
