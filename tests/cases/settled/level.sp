.subckt level VDD A
X1 VDD A cell
.ends level
