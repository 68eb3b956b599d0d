* Series-resonant match from the top plate to 50 ohm
* L-section for 8 ohm at the top plate (Q 2.3). L also resonates the 6.2 pF array and
* stays slightly inductive at the bcs capacitor corner, so R = wL/10 for an inductor Q of 10.
.param lmatch=2.15n rmatch={2*3.14159265*fc*lmatch/10}

lmatch top match_mid {lmatch}
rmatch match_mid out {rmatch}
* 3.04 pF shunt, 45 um square
xcshunt out 0 cap_cmim w=45u l=45u
rload out 0 50
