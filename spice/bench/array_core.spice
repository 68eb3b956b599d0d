* Output array with its level shifters and gate drivers on every slice
* INL is the steering gate's output (VSS..VDD) and IDLE its idle flag, as in pa_cell.
.subckt array_core INL1 INL2 INL3 INL4 INL5 INL6 INL7 INL8 INL9 INL10 INL11 INL12 INL13 INL14 INL15 INL16 INL17 INL18 INL19 INL20 INL21 INL22 INL23 INL24 INL25 INL26 INL27 INL28 INL29 INL30 INL31
+ IDLE1 IDLE2 IDLE3 IDLE4 IDLE5 IDLE6 IDLE7 IDLE8 IDLE9 IDLE10 IDLE11 IDLE12 IDLE13 IDLE14 IDLE15 IDLE16 IDLE17 IDLE18 IDLE19 IDLE20 IDLE21 IDLE22 IDLE23 IDLE24 IDLE25 IDLE26 IDLE27 IDLE28 IDLE29 IDLE30 IDLE31
+ TOP VDD VDD2 VSS

* level shifters and gate drivers
xls1 INL1 IDLE1 outh1 VDD VDD2 VSS level_shifter
xlow1 INL1 gn1 VDD VSS driver_low
xhigh1 outh1 gp1 VDD VDD2 VSS driver_high
xls2 INL2 IDLE2 outh2 VDD VDD2 VSS level_shifter
xlow2 INL2 gn2 VDD VSS driver_low
xhigh2 outh2 gp2 VDD VDD2 VSS driver_high
xls3 INL3 IDLE3 outh3 VDD VDD2 VSS level_shifter
xlow3 INL3 gn3 VDD VSS driver_low
xhigh3 outh3 gp3 VDD VDD2 VSS driver_high
xls4 INL4 IDLE4 outh4 VDD VDD2 VSS level_shifter
xlow4 INL4 gn4 VDD VSS driver_low
xhigh4 outh4 gp4 VDD VDD2 VSS driver_high
xls5 INL5 IDLE5 outh5 VDD VDD2 VSS level_shifter
xlow5 INL5 gn5 VDD VSS driver_low
xhigh5 outh5 gp5 VDD VDD2 VSS driver_high
xls6 INL6 IDLE6 outh6 VDD VDD2 VSS level_shifter
xlow6 INL6 gn6 VDD VSS driver_low
xhigh6 outh6 gp6 VDD VDD2 VSS driver_high
xls7 INL7 IDLE7 outh7 VDD VDD2 VSS level_shifter
xlow7 INL7 gn7 VDD VSS driver_low
xhigh7 outh7 gp7 VDD VDD2 VSS driver_high
xls8 INL8 IDLE8 outh8 VDD VDD2 VSS level_shifter
xlow8 INL8 gn8 VDD VSS driver_low
xhigh8 outh8 gp8 VDD VDD2 VSS driver_high
xls9 INL9 IDLE9 outh9 VDD VDD2 VSS level_shifter
xlow9 INL9 gn9 VDD VSS driver_low
xhigh9 outh9 gp9 VDD VDD2 VSS driver_high
xls10 INL10 IDLE10 outh10 VDD VDD2 VSS level_shifter
xlow10 INL10 gn10 VDD VSS driver_low
xhigh10 outh10 gp10 VDD VDD2 VSS driver_high
xls11 INL11 IDLE11 outh11 VDD VDD2 VSS level_shifter
xlow11 INL11 gn11 VDD VSS driver_low
xhigh11 outh11 gp11 VDD VDD2 VSS driver_high
xls12 INL12 IDLE12 outh12 VDD VDD2 VSS level_shifter
xlow12 INL12 gn12 VDD VSS driver_low
xhigh12 outh12 gp12 VDD VDD2 VSS driver_high
xls13 INL13 IDLE13 outh13 VDD VDD2 VSS level_shifter
xlow13 INL13 gn13 VDD VSS driver_low
xhigh13 outh13 gp13 VDD VDD2 VSS driver_high
xls14 INL14 IDLE14 outh14 VDD VDD2 VSS level_shifter
xlow14 INL14 gn14 VDD VSS driver_low
xhigh14 outh14 gp14 VDD VDD2 VSS driver_high
xls15 INL15 IDLE15 outh15 VDD VDD2 VSS level_shifter
xlow15 INL15 gn15 VDD VSS driver_low
xhigh15 outh15 gp15 VDD VDD2 VSS driver_high
xls16 INL16 IDLE16 outh16 VDD VDD2 VSS level_shifter
xlow16 INL16 gn16 VDD VSS driver_low
xhigh16 outh16 gp16 VDD VDD2 VSS driver_high
xls17 INL17 IDLE17 outh17 VDD VDD2 VSS level_shifter
xlow17 INL17 gn17 VDD VSS driver_low
xhigh17 outh17 gp17 VDD VDD2 VSS driver_high
xls18 INL18 IDLE18 outh18 VDD VDD2 VSS level_shifter
xlow18 INL18 gn18 VDD VSS driver_low
xhigh18 outh18 gp18 VDD VDD2 VSS driver_high
xls19 INL19 IDLE19 outh19 VDD VDD2 VSS level_shifter
xlow19 INL19 gn19 VDD VSS driver_low
xhigh19 outh19 gp19 VDD VDD2 VSS driver_high
xls20 INL20 IDLE20 outh20 VDD VDD2 VSS level_shifter
xlow20 INL20 gn20 VDD VSS driver_low
xhigh20 outh20 gp20 VDD VDD2 VSS driver_high
xls21 INL21 IDLE21 outh21 VDD VDD2 VSS level_shifter
xlow21 INL21 gn21 VDD VSS driver_low
xhigh21 outh21 gp21 VDD VDD2 VSS driver_high
xls22 INL22 IDLE22 outh22 VDD VDD2 VSS level_shifter
xlow22 INL22 gn22 VDD VSS driver_low
xhigh22 outh22 gp22 VDD VDD2 VSS driver_high
xls23 INL23 IDLE23 outh23 VDD VDD2 VSS level_shifter
xlow23 INL23 gn23 VDD VSS driver_low
xhigh23 outh23 gp23 VDD VDD2 VSS driver_high
xls24 INL24 IDLE24 outh24 VDD VDD2 VSS level_shifter
xlow24 INL24 gn24 VDD VSS driver_low
xhigh24 outh24 gp24 VDD VDD2 VSS driver_high
xls25 INL25 IDLE25 outh25 VDD VDD2 VSS level_shifter
xlow25 INL25 gn25 VDD VSS driver_low
xhigh25 outh25 gp25 VDD VDD2 VSS driver_high
xls26 INL26 IDLE26 outh26 VDD VDD2 VSS level_shifter
xlow26 INL26 gn26 VDD VSS driver_low
xhigh26 outh26 gp26 VDD VDD2 VSS driver_high
xls27 INL27 IDLE27 outh27 VDD VDD2 VSS level_shifter
xlow27 INL27 gn27 VDD VSS driver_low
xhigh27 outh27 gp27 VDD VDD2 VSS driver_high
xls28 INL28 IDLE28 outh28 VDD VDD2 VSS level_shifter
xlow28 INL28 gn28 VDD VSS driver_low
xhigh28 outh28 gp28 VDD VDD2 VSS driver_high
xls29 INL29 IDLE29 outh29 VDD VDD2 VSS level_shifter
xlow29 INL29 gn29 VDD VSS driver_low
xhigh29 outh29 gp29 VDD VDD2 VSS driver_high
xls30 INL30 IDLE30 outh30 VDD VDD2 VSS level_shifter
xlow30 INL30 gn30 VDD VSS driver_low
xhigh30 outh30 gp30 VDD VDD2 VSS driver_high
xls31 INL31 IDLE31 outh31 VDD VDD2 VSS level_shifter
xlow31 INL31 gn31 VDD VSS driver_low
xhigh31 outh31 gp31 VDD VDD2 VSS driver_high

* array
xarray gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31
+ gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31
+ TOP VDD VDD2 VSS pa_array

.ends array_core
