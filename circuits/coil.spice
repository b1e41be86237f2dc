* The coil stays outside the drawn cells, so this pi model uses plain L, R and C elements
.subckt coil p n vss
r1 p a 1.76           $ 3.52 ohm in all, Q = 10 at 4 GHz
l1 a b 1.4n
r2 b n 1.76
c1 p vss 60f          $ substrate, each side
c2 n vss 60f
.ends
