* A divider with one good guess and one on a node that does not exist (as after a rename)
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.nodeset v(b)=0.5 v(x1.gone)=0.3
.control
set num_threads=1
op
print v(b)
.endc
.end
