* Deliberate stand-in for the kit's ddnwpsub, for tests only: 2 pA per um2 and 0.5 pA per um of edge
.subckt ddnwpsub NWell bn w=3u l=3u ab=9p pb=12u
Ileak NWell bn {ab*1e12*2e-12 + pb*1e6*0.5e-12}
.ends ddnwpsub
