* Steering gate, OUT = PHIA & ENA | PHIB & ENB, VDDF domain with the idle flag on VDD
.subckt steer PHIA PHIB ENA ENB OUT IDLE VDDF VDD VSS

* NAND2 gates use two series stacks with swapped inputs, so PHIA and PHIB see the same delay

* phase gating
xmapa na PHIA VDDF VDDF sg13_lv_pmos w=2u l=0.13u ng=1 $ one PMOS pulls up, rise matches the stack fall
xmapb na ENA VDDF VDDF sg13_lv_pmos w=2u l=0.13u ng=1 $ same as the phase pin
xmana1 na PHIA ga1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ fanout 3, about 6 fF on the phase line
xmanb1 ga1 ENA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ stack partner
xmanb2 na ENA ga2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ stack partner
xmana2 ga2 PHIA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ stack partner

xmbpa nb PHIB VDDF VDDF sg13_lv_pmos w=2u l=0.13u ng=1 $ copy of the A side
xmbpb nb ENB VDDF VDDF sg13_lv_pmos w=2u l=0.13u ng=1 $ copy of the A side
xmbna1 nb PHIB gb1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ copy of the A side
xmbnb1 gb1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ copy of the A side
xmbnb2 nb ENB gb2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ copy of the A side
xmbna2 gb2 PHIB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ copy of the A side

* output
xmopa OUT na VDDF VDDF sg13_lv_pmos w=2.5u l=0.13u ng=1 $ rise matches the stack fall, about 25 ps into 8 fF
xmopb OUT nb VDDF VDDF sg13_lv_pmos w=2.5u l=0.13u ng=1 $ same as the other pin
xmona1 OUT na go1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ about 25 ps edges into 8 fF
xmonb1 go1 nb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stack partner
xmonb2 OUT nb go2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stack partner
xmona2 go2 na VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stack partner

* idle flag
* On VDD rather than VDDF, so that IDLE is high from the start of the ramp, whenever the
* regulator comes up, and the level shifter's preset wakes in the idle state.
xmip1 ip ENA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ static, only a 3 fF load
xmip2 IDLE ENB ip VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ static, only a 3 fF load
xmina IDLE ENA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static
xminb IDLE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static

* dummy load
* While the cell is idle this copy toggles as PHIA | PHIB, so the VDDF current does not depend
* on the code. Each phase line sees half a gating NAND here.
xmdapa da PHIA VDDF VDDF sg13_lv_pmos w=1u l=0.13u ng=1 $ half size, one gate on each phase line
xmdapb da IDLE VDDF VDDF sg13_lv_pmos w=1u l=0.13u ng=1 $ half size
xmdana1 da PHIA sa1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half size
xmdanb1 sa1 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half size
xmdanb2 da IDLE sa2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half size
xmdana2 sa2 PHIA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half size

xmdbpa db PHIB VDDF VDDF sg13_lv_pmos w=1u l=0.13u ng=1 $ half size
xmdbpb db IDLE VDDF VDDF sg13_lv_pmos w=1u l=0.13u ng=1 $ half size
xmdbna1 db PHIB sb1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half size
xmdbnb1 sb1 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half size
xmdbnb2 db IDLE sb2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half size
xmdbna2 sb2 PHIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half size

xmdopa dout da VDDF VDDF sg13_lv_pmos w=2.5u l=0.13u ng=1 $ as the output gate
xmdopb dout db VDDF VDDF sg13_lv_pmos w=2.5u l=0.13u ng=1 $ as the output gate
xmdona1 dout da do1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as the output gate
xmdonb1 do1 db VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as the output gate
xmdonb2 dout db do2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as the output gate
xmdona2 do2 da VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as the output gate

* gate load
* A third of the level shifter and low driver inputs, because the two half-size gating NANDs
* of the dummy toggle more charge than na does. Idle and active cells then draw within 1%.
xmdlp VDDF dout VDDF VDDF sg13_lv_pmos w=0.9u l=0.13u ng=1 $ trimmed for equal VDDF current
xmdln VSS dout VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 $ trimmed for equal VDDF current

.ends steer
