.subckt pfd REFD FB UP UPB DN DNB PHASE_OK VDD VSS
.ends pfd
