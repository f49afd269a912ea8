* wirecap fixture: one capacitor for every scale suffix
.subckt totals a b c d e g h
C1 a b 1f
C2 a c 2p
c3 b c 3n
C6 a b 6a
C9 a c 9e-15
* C10 a b 1f is a comment
C11 b
+ c
+ 10fF $ value on a continuation line
C4 d e 4u
C5 e g 5m
C7 g h 7meg
C8 h d 8k
X1 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
R1 a c 1k
.ends totals
