* no instance of the comparator
Vdd vdd 0 1.2
R1 vdd 0 1k
.end
