* stand-in for ovem in the duty deck: REST falls at a set time and then shows two glitches
.subckt ovem VDD SENSE VSS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF OUTP OUTN
Vglitch glitch VSS pwl(0 0 2.0u 0 2.01u {3.3*g1} 2.03u {3.3*g1} 2.04u 0
+ 4.0u 0 4.01u {3.3*g2} 4.03u {3.3*g2} 4.04u 0)
Brest rest VSS v=3.3*(time < release ? 1 : 0) + v(glitch)
Rp OUTP VSS 1k
Rn OUTN VSS 1k
Rref VREF VSS 1meg
.ends ovem
