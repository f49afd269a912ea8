* wirecap fixture: capacitors outside any subcircuit
C1 a b 1f
C2 b c 2f
