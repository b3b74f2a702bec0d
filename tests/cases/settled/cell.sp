.subckt cell VDD A
R1 VDD A 1k
.ends cell
