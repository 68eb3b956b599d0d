* Pawcap analog core: front end, 31 unary cells, output array and decoupling
.subckt pawcap VDD VDD2 VSS PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ SELA0 SELA1 SELA2 SELA3 SELA4 SELA5 SELA6 SELA7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7
+ ENA1 ENA2 ENA3 ENA4 ENA5 ENA6 ENA7 ENA8 ENA9 ENA10 ENA11 ENA12 ENA13 ENA14 ENA15 ENA16 ENA17 ENA18 ENA19 ENA20 ENA21 ENA22 ENA23 ENA24 ENA25 ENA26 ENA27 ENA28 ENA29 ENA30 ENA31
+ ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13 ENB14 ENB15 ENB16 ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23 ENB24 ENB25 ENB26 ENB27 ENB28 ENB29 ENB30 ENB31
+ TOP

* front-end supply
xfe VDD VDD2 VSS vddf vddf fe_supply

* phase selection
xmuxa PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SELA0 SELA1 SELA2 SELA3 SELA4 SELA5 SELA6 SELA7 phia_mux vddf VSS phase_mux
xmuxb PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 phib_mux vddf VSS phase_mux
xdrva phia_mux phia vddf VSS phase_driver
xdrvb phib_mux phib vddf VSS phase_driver

* unary cells
xcell1 phia phib ENA1 ENB1 gn1 gp1 vddf VDD VDD2 VSS pa_cell
xcell2 phia phib ENA2 ENB2 gn2 gp2 vddf VDD VDD2 VSS pa_cell
xcell3 phia phib ENA3 ENB3 gn3 gp3 vddf VDD VDD2 VSS pa_cell
xcell4 phia phib ENA4 ENB4 gn4 gp4 vddf VDD VDD2 VSS pa_cell
xcell5 phia phib ENA5 ENB5 gn5 gp5 vddf VDD VDD2 VSS pa_cell
xcell6 phia phib ENA6 ENB6 gn6 gp6 vddf VDD VDD2 VSS pa_cell
xcell7 phia phib ENA7 ENB7 gn7 gp7 vddf VDD VDD2 VSS pa_cell
xcell8 phia phib ENA8 ENB8 gn8 gp8 vddf VDD VDD2 VSS pa_cell
xcell9 phia phib ENA9 ENB9 gn9 gp9 vddf VDD VDD2 VSS pa_cell
xcell10 phia phib ENA10 ENB10 gn10 gp10 vddf VDD VDD2 VSS pa_cell
xcell11 phia phib ENA11 ENB11 gn11 gp11 vddf VDD VDD2 VSS pa_cell
xcell12 phia phib ENA12 ENB12 gn12 gp12 vddf VDD VDD2 VSS pa_cell
xcell13 phia phib ENA13 ENB13 gn13 gp13 vddf VDD VDD2 VSS pa_cell
xcell14 phia phib ENA14 ENB14 gn14 gp14 vddf VDD VDD2 VSS pa_cell
xcell15 phia phib ENA15 ENB15 gn15 gp15 vddf VDD VDD2 VSS pa_cell
xcell16 phia phib ENA16 ENB16 gn16 gp16 vddf VDD VDD2 VSS pa_cell
xcell17 phia phib ENA17 ENB17 gn17 gp17 vddf VDD VDD2 VSS pa_cell
xcell18 phia phib ENA18 ENB18 gn18 gp18 vddf VDD VDD2 VSS pa_cell
xcell19 phia phib ENA19 ENB19 gn19 gp19 vddf VDD VDD2 VSS pa_cell
xcell20 phia phib ENA20 ENB20 gn20 gp20 vddf VDD VDD2 VSS pa_cell
xcell21 phia phib ENA21 ENB21 gn21 gp21 vddf VDD VDD2 VSS pa_cell
xcell22 phia phib ENA22 ENB22 gn22 gp22 vddf VDD VDD2 VSS pa_cell
xcell23 phia phib ENA23 ENB23 gn23 gp23 vddf VDD VDD2 VSS pa_cell
xcell24 phia phib ENA24 ENB24 gn24 gp24 vddf VDD VDD2 VSS pa_cell
xcell25 phia phib ENA25 ENB25 gn25 gp25 vddf VDD VDD2 VSS pa_cell
xcell26 phia phib ENA26 ENB26 gn26 gp26 vddf VDD VDD2 VSS pa_cell
xcell27 phia phib ENA27 ENB27 gn27 gp27 vddf VDD VDD2 VSS pa_cell
xcell28 phia phib ENA28 ENB28 gn28 gp28 vddf VDD VDD2 VSS pa_cell
xcell29 phia phib ENA29 ENB29 gn29 gp29 vddf VDD VDD2 VSS pa_cell
xcell30 phia phib ENA30 ENB30 gn30 gp30 vddf VDD VDD2 VSS pa_cell
xcell31 phia phib ENA31 ENB31 gn31 gp31 vddf VDD VDD2 VSS pa_cell

* output array
xarray gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31
+ gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31
+ TOP VDD VDD2 VSS pa_array

* decoupling
xdecap VDD VDD2 VSS decap

.ends pawcap
