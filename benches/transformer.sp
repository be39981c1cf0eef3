* pulse transformer of the bench, 1:1, primary PRI_P PRI_N, secondary load inside
* lp = magnetizing 1 mH plus 2 uH leakage, ls = 1 mH, so k = 1/sqrt(1.002)
.subckt bench_transformer PRI_P PRI_N SEC_P SEC_N
Rp PRI_P p1 1
Vprimary p1 p2 0
Lp p2 PRI_N 1.002m
Ls s1 SEC_N 1m
Kpair Lp Ls 0.999001
Rs s1 SEC_P 1

* core loss, q of 20 at 2 mhz, across the magnetizing branch
Rcore s1 SEC_N 251k

* interwinding capacitance split over both ends
Cww1 PRI_P SEC_P 1p
Cww2 PRI_N SEC_N 1p

Rload SEC_P SEC_N 10k
Cload SEC_P SEC_N 10p
Rground SEC_N 0 10meg
.ends bench_transformer
