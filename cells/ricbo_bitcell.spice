.subckt ricbo_bitcell BL BLB WL VDD VSS
XLEFT qb q BL WL VDD VSS ricbo_halfcell
XRIGHT q qb BLB WL VDD VSS ricbo_halfcell
.ends
