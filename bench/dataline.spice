* data-line model: five sections of 2 kohm and 30 pF
.subckt dataline pin far
r1 pin n1 2k
c1 n1 0 30p
r2 n1 n2 2k
c2 n2 0 30p
r3 n2 n3 2k
c3 n3 0 30p
r4 n3 n4 2k
c4 n4 0 30p
r5 n4 far 2k
c5 far 0 30p
.ends
