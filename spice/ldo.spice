.subckt ldo VCTRL VREG IBLDO LDO_EN VDD VSS
.ends ldo
