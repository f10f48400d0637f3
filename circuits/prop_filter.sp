.subckt prop_filter out vcm vss
Rprop out vcm {2.7k*rscale}
Cripple out vss {1.5p*cscale}
.ends prop_filter
