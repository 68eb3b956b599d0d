save xcore.vddf xcore.xfe.gate vdd2_core ph0 xcore.xmuxa.gated0 sela0 xcore.xmuxa.sel0_s1
save xcore.xmuxa.sel0_s2 ph1 xcore.xmuxa.gated1 sela1 xcore.xmuxa.sel1_s1 xcore.xmuxa.sel1_s2 ph2
save xcore.xmuxa.gated2 sela2 xcore.xmuxa.sel2_s1 xcore.xmuxa.sel2_s2 ph3 xcore.xmuxa.gated3 sela3
save xcore.xmuxa.sel3_s1 xcore.xmuxa.sel3_s2 ph4 xcore.xmuxa.gated4 sela4 xcore.xmuxa.sel4_s1
save xcore.xmuxa.sel4_s2 ph5 xcore.xmuxa.gated5 sela5 xcore.xmuxa.sel5_s1 xcore.xmuxa.sel5_s2 ph6
save xcore.xmuxa.gated6 sela6 xcore.xmuxa.sel6_s1 xcore.xmuxa.sel6_s2 ph7 xcore.xmuxa.gated7 sela7
save xcore.xmuxa.sel7_s1 xcore.xmuxa.sel7_s2 xcore.xmuxa.pair01 xcore.xmuxa.or01_s1
save xcore.xmuxa.or01_s2 xcore.xmuxa.pairb01 xcore.xmuxa.pair23 xcore.xmuxa.or23_s1
save xcore.xmuxa.or23_s2 xcore.xmuxa.pairb23 xcore.xmuxa.pair45 xcore.xmuxa.or45_s1
save xcore.xmuxa.or45_s2 xcore.xmuxa.pairb45 xcore.xmuxa.pair67 xcore.xmuxa.or67_s1
save xcore.xmuxa.or67_s2 xcore.xmuxa.pairb67 xcore.xmuxa.quad0123 xcore.xmuxa.or0123_s1
save xcore.xmuxa.or0123_s2 xcore.xmuxa.quadb0123 xcore.xmuxa.quad4567 xcore.xmuxa.or4567_s1
save xcore.xmuxa.or4567_s2 xcore.xmuxa.quadb4567 xcore.phia_mux xcore.xmuxa.or0to7_s1
save xcore.xmuxa.or0to7_s2 xcore.xmuxb.gated0 selb0 xcore.xmuxb.sel0_s1 xcore.xmuxb.sel0_s2
save xcore.xmuxb.gated1 selb1 xcore.xmuxb.sel1_s1 xcore.xmuxb.sel1_s2 xcore.xmuxb.gated2 selb2
save xcore.xmuxb.sel2_s1 xcore.xmuxb.sel2_s2 xcore.xmuxb.gated3 selb3 xcore.xmuxb.sel3_s1
save xcore.xmuxb.sel3_s2 xcore.xmuxb.gated4 selb4 xcore.xmuxb.sel4_s1 xcore.xmuxb.sel4_s2
save xcore.xmuxb.gated5 selb5 xcore.xmuxb.sel5_s1 xcore.xmuxb.sel5_s2 xcore.xmuxb.gated6 selb6
save xcore.xmuxb.sel6_s1 xcore.xmuxb.sel6_s2 xcore.xmuxb.gated7 selb7 xcore.xmuxb.sel7_s1
save xcore.xmuxb.sel7_s2 xcore.xmuxb.pair01 xcore.xmuxb.or01_s1 xcore.xmuxb.or01_s2
save xcore.xmuxb.pairb01 xcore.xmuxb.pair23 xcore.xmuxb.or23_s1 xcore.xmuxb.or23_s2
save xcore.xmuxb.pairb23 xcore.xmuxb.pair45 xcore.xmuxb.or45_s1 xcore.xmuxb.or45_s2
save xcore.xmuxb.pairb45 xcore.xmuxb.pair67 xcore.xmuxb.or67_s1 xcore.xmuxb.or67_s2
save xcore.xmuxb.pairb67 xcore.xmuxb.quad0123 xcore.xmuxb.or0123_s1 xcore.xmuxb.or0123_s2
save xcore.xmuxb.quadb0123 xcore.xmuxb.quad4567 xcore.xmuxb.or4567_s1 xcore.xmuxb.or4567_s2
save xcore.xmuxb.quadb4567 xcore.phib_mux xcore.xmuxb.or0to7_s1 xcore.xmuxb.or0to7_s2 xcore.xdrva.n1
save xcore.xdrva.n2 xcore.xdrva.n3 xcore.phia xcore.xdrvb.n1 xcore.xdrvb.n2 xcore.xdrvb.n3 xcore.phib
save xcore.xcell1.xsteer.na ena1 xcore.xcell1.xsteer.ga1 xcore.xcell1.xsteer.ga2
save xcore.xcell1.xsteer.nb enb1 xcore.xcell1.xsteer.gb1 xcore.xcell1.xsteer.gb2 xcore.xcell1.out
save xcore.xcell1.xsteer.go1 xcore.xcell1.xsteer.go2 xcore.xcell1.xsteer.ip xcore.xcell1.idle
save xcore.xcell1.xsteer.da xcore.xcell1.xsteer.sa1 xcore.xcell1.xsteer.sa2 xcore.xcell1.xsteer.db
save xcore.xcell1.xsteer.sb1 xcore.xcell1.xsteer.sb2 xcore.xcell1.xsteer.dout xcore.xcell1.xsteer.do1
save xcore.xcell1.xsteer.do2 vdd_core xcore.xcell1.xls.a xcore.xcell1.xls.b xcore.xcell1.xls.x
save xcore.xcell1.xls.xb xcore.xcell1.xls.xbb xcore.xcell1.outh xcore.xcell1.xls.idleb
save xcore.xcell1.xls.r xcore.xcell1.xls.q xcore.xcell1.xls.p xcore.xcell1.xls.rb xcore.xcell1.xls.qb
save xcore.xcell1.xls.pb xcore.xcell1.xlow.n1 xcore.xcell1.xlow.n2 xcore.xcell1.xlow.n3
save xcore.xcell1.xlow.n4 xcore.gn1 xcore.xcell1.xhigh.n1 xcore.gp1 xcore.xcell2.xsteer.na ena2
save xcore.xcell2.xsteer.ga1 xcore.xcell2.xsteer.ga2 xcore.xcell2.xsteer.nb enb2
save xcore.xcell2.xsteer.gb1 xcore.xcell2.xsteer.gb2 xcore.xcell2.out xcore.xcell2.xsteer.go1
save xcore.xcell2.xsteer.go2 xcore.xcell2.xsteer.ip xcore.xcell2.idle xcore.xcell2.xsteer.da
save xcore.xcell2.xsteer.sa1 xcore.xcell2.xsteer.sa2 xcore.xcell2.xsteer.db xcore.xcell2.xsteer.sb1
save xcore.xcell2.xsteer.sb2 xcore.xcell2.xsteer.dout xcore.xcell2.xsteer.do1 xcore.xcell2.xsteer.do2
save xcore.xcell2.xls.a xcore.xcell2.xls.b xcore.xcell2.xls.x xcore.xcell2.xls.xb
save xcore.xcell2.xls.xbb xcore.xcell2.outh xcore.xcell2.xls.idleb xcore.xcell2.xls.r
save xcore.xcell2.xls.q xcore.xcell2.xls.p xcore.xcell2.xls.rb xcore.xcell2.xls.qb
save xcore.xcell2.xls.pb xcore.xcell2.xlow.n1 xcore.xcell2.xlow.n2 xcore.xcell2.xlow.n3
save xcore.xcell2.xlow.n4 xcore.gn2 xcore.xcell2.xhigh.n1 xcore.gp2 xcore.xcell3.xsteer.na ena3
save xcore.xcell3.xsteer.ga1 xcore.xcell3.xsteer.ga2 xcore.xcell3.xsteer.nb enb3
save xcore.xcell3.xsteer.gb1 xcore.xcell3.xsteer.gb2 xcore.xcell3.out xcore.xcell3.xsteer.go1
save xcore.xcell3.xsteer.go2 xcore.xcell3.xsteer.ip xcore.xcell3.idle xcore.xcell3.xsteer.da
save xcore.xcell3.xsteer.sa1 xcore.xcell3.xsteer.sa2 xcore.xcell3.xsteer.db xcore.xcell3.xsteer.sb1
save xcore.xcell3.xsteer.sb2 xcore.xcell3.xsteer.dout xcore.xcell3.xsteer.do1 xcore.xcell3.xsteer.do2
save xcore.xcell3.xls.a xcore.xcell3.xls.b xcore.xcell3.xls.x xcore.xcell3.xls.xb
save xcore.xcell3.xls.xbb xcore.xcell3.outh xcore.xcell3.xls.idleb xcore.xcell3.xls.r
save xcore.xcell3.xls.q xcore.xcell3.xls.p xcore.xcell3.xls.rb xcore.xcell3.xls.qb
save xcore.xcell3.xls.pb xcore.xcell3.xlow.n1 xcore.xcell3.xlow.n2 xcore.xcell3.xlow.n3
save xcore.xcell3.xlow.n4 xcore.gn3 xcore.xcell3.xhigh.n1 xcore.gp3 xcore.xcell4.xsteer.na ena4
save xcore.xcell4.xsteer.ga1 xcore.xcell4.xsteer.ga2 xcore.xcell4.xsteer.nb enb4
save xcore.xcell4.xsteer.gb1 xcore.xcell4.xsteer.gb2 xcore.xcell4.out xcore.xcell4.xsteer.go1
save xcore.xcell4.xsteer.go2 xcore.xcell4.xsteer.ip xcore.xcell4.idle xcore.xcell4.xsteer.da
save xcore.xcell4.xsteer.sa1 xcore.xcell4.xsteer.sa2 xcore.xcell4.xsteer.db xcore.xcell4.xsteer.sb1
save xcore.xcell4.xsteer.sb2 xcore.xcell4.xsteer.dout xcore.xcell4.xsteer.do1 xcore.xcell4.xsteer.do2
save xcore.xcell4.xls.a xcore.xcell4.xls.b xcore.xcell4.xls.x xcore.xcell4.xls.xb
save xcore.xcell4.xls.xbb xcore.xcell4.outh xcore.xcell4.xls.idleb xcore.xcell4.xls.r
save xcore.xcell4.xls.q xcore.xcell4.xls.p xcore.xcell4.xls.rb xcore.xcell4.xls.qb
save xcore.xcell4.xls.pb xcore.xcell4.xlow.n1 xcore.xcell4.xlow.n2 xcore.xcell4.xlow.n3
save xcore.xcell4.xlow.n4 xcore.gn4 xcore.xcell4.xhigh.n1 xcore.gp4 xcore.xcell5.xsteer.na ena5
save xcore.xcell5.xsteer.ga1 xcore.xcell5.xsteer.ga2 xcore.xcell5.xsteer.nb enb5
save xcore.xcell5.xsteer.gb1 xcore.xcell5.xsteer.gb2 xcore.xcell5.out xcore.xcell5.xsteer.go1
save xcore.xcell5.xsteer.go2 xcore.xcell5.xsteer.ip xcore.xcell5.idle xcore.xcell5.xsteer.da
save xcore.xcell5.xsteer.sa1 xcore.xcell5.xsteer.sa2 xcore.xcell5.xsteer.db xcore.xcell5.xsteer.sb1
save xcore.xcell5.xsteer.sb2 xcore.xcell5.xsteer.dout xcore.xcell5.xsteer.do1 xcore.xcell5.xsteer.do2
save xcore.xcell5.xls.a xcore.xcell5.xls.b xcore.xcell5.xls.x xcore.xcell5.xls.xb
save xcore.xcell5.xls.xbb xcore.xcell5.outh xcore.xcell5.xls.idleb xcore.xcell5.xls.r
save xcore.xcell5.xls.q xcore.xcell5.xls.p xcore.xcell5.xls.rb xcore.xcell5.xls.qb
save xcore.xcell5.xls.pb xcore.xcell5.xlow.n1 xcore.xcell5.xlow.n2 xcore.xcell5.xlow.n3
save xcore.xcell5.xlow.n4 xcore.gn5 xcore.xcell5.xhigh.n1 xcore.gp5 xcore.xcell6.xsteer.na ena6
save xcore.xcell6.xsteer.ga1 xcore.xcell6.xsteer.ga2 xcore.xcell6.xsteer.nb enb6
save xcore.xcell6.xsteer.gb1 xcore.xcell6.xsteer.gb2 xcore.xcell6.out xcore.xcell6.xsteer.go1
save xcore.xcell6.xsteer.go2 xcore.xcell6.xsteer.ip xcore.xcell6.idle xcore.xcell6.xsteer.da
save xcore.xcell6.xsteer.sa1 xcore.xcell6.xsteer.sa2 xcore.xcell6.xsteer.db xcore.xcell6.xsteer.sb1
save xcore.xcell6.xsteer.sb2 xcore.xcell6.xsteer.dout xcore.xcell6.xsteer.do1 xcore.xcell6.xsteer.do2
save xcore.xcell6.xls.a xcore.xcell6.xls.b xcore.xcell6.xls.x xcore.xcell6.xls.xb
save xcore.xcell6.xls.xbb xcore.xcell6.outh xcore.xcell6.xls.idleb xcore.xcell6.xls.r
save xcore.xcell6.xls.q xcore.xcell6.xls.p xcore.xcell6.xls.rb xcore.xcell6.xls.qb
save xcore.xcell6.xls.pb xcore.xcell6.xlow.n1 xcore.xcell6.xlow.n2 xcore.xcell6.xlow.n3
save xcore.xcell6.xlow.n4 xcore.gn6 xcore.xcell6.xhigh.n1 xcore.gp6 xcore.xcell7.xsteer.na ena7
save xcore.xcell7.xsteer.ga1 xcore.xcell7.xsteer.ga2 xcore.xcell7.xsteer.nb enb7
save xcore.xcell7.xsteer.gb1 xcore.xcell7.xsteer.gb2 xcore.xcell7.out xcore.xcell7.xsteer.go1
save xcore.xcell7.xsteer.go2 xcore.xcell7.xsteer.ip xcore.xcell7.idle xcore.xcell7.xsteer.da
save xcore.xcell7.xsteer.sa1 xcore.xcell7.xsteer.sa2 xcore.xcell7.xsteer.db xcore.xcell7.xsteer.sb1
save xcore.xcell7.xsteer.sb2 xcore.xcell7.xsteer.dout xcore.xcell7.xsteer.do1 xcore.xcell7.xsteer.do2
save xcore.xcell7.xls.a xcore.xcell7.xls.b xcore.xcell7.xls.x xcore.xcell7.xls.xb
save xcore.xcell7.xls.xbb xcore.xcell7.outh xcore.xcell7.xls.idleb xcore.xcell7.xls.r
save xcore.xcell7.xls.q xcore.xcell7.xls.p xcore.xcell7.xls.rb xcore.xcell7.xls.qb
save xcore.xcell7.xls.pb xcore.xcell7.xlow.n1 xcore.xcell7.xlow.n2 xcore.xcell7.xlow.n3
save xcore.xcell7.xlow.n4 xcore.gn7 xcore.xcell7.xhigh.n1 xcore.gp7 xcore.xcell8.xsteer.na ena8
save xcore.xcell8.xsteer.ga1 xcore.xcell8.xsteer.ga2 xcore.xcell8.xsteer.nb enb8
save xcore.xcell8.xsteer.gb1 xcore.xcell8.xsteer.gb2 xcore.xcell8.out xcore.xcell8.xsteer.go1
save xcore.xcell8.xsteer.go2 xcore.xcell8.xsteer.ip xcore.xcell8.idle xcore.xcell8.xsteer.da
save xcore.xcell8.xsteer.sa1 xcore.xcell8.xsteer.sa2 xcore.xcell8.xsteer.db xcore.xcell8.xsteer.sb1
save xcore.xcell8.xsteer.sb2 xcore.xcell8.xsteer.dout xcore.xcell8.xsteer.do1 xcore.xcell8.xsteer.do2
save xcore.xcell8.xls.a xcore.xcell8.xls.b xcore.xcell8.xls.x xcore.xcell8.xls.xb
save xcore.xcell8.xls.xbb xcore.xcell8.outh xcore.xcell8.xls.idleb xcore.xcell8.xls.r
save xcore.xcell8.xls.q xcore.xcell8.xls.p xcore.xcell8.xls.rb xcore.xcell8.xls.qb
save xcore.xcell8.xls.pb xcore.xcell8.xlow.n1 xcore.xcell8.xlow.n2 xcore.xcell8.xlow.n3
save xcore.xcell8.xlow.n4 xcore.gn8 xcore.xcell8.xhigh.n1 xcore.gp8 xcore.xcell9.xsteer.na ena9
save xcore.xcell9.xsteer.ga1 xcore.xcell9.xsteer.ga2 xcore.xcell9.xsteer.nb enb9
save xcore.xcell9.xsteer.gb1 xcore.xcell9.xsteer.gb2 xcore.xcell9.out xcore.xcell9.xsteer.go1
save xcore.xcell9.xsteer.go2 xcore.xcell9.xsteer.ip xcore.xcell9.idle xcore.xcell9.xsteer.da
save xcore.xcell9.xsteer.sa1 xcore.xcell9.xsteer.sa2 xcore.xcell9.xsteer.db xcore.xcell9.xsteer.sb1
save xcore.xcell9.xsteer.sb2 xcore.xcell9.xsteer.dout xcore.xcell9.xsteer.do1 xcore.xcell9.xsteer.do2
save xcore.xcell9.xls.a xcore.xcell9.xls.b xcore.xcell9.xls.x xcore.xcell9.xls.xb
save xcore.xcell9.xls.xbb xcore.xcell9.outh xcore.xcell9.xls.idleb xcore.xcell9.xls.r
save xcore.xcell9.xls.q xcore.xcell9.xls.p xcore.xcell9.xls.rb xcore.xcell9.xls.qb
save xcore.xcell9.xls.pb xcore.xcell9.xlow.n1 xcore.xcell9.xlow.n2 xcore.xcell9.xlow.n3
save xcore.xcell9.xlow.n4 xcore.gn9 xcore.xcell9.xhigh.n1 xcore.gp9 xcore.xcell10.xsteer.na ena10
save xcore.xcell10.xsteer.ga1 xcore.xcell10.xsteer.ga2 xcore.xcell10.xsteer.nb enb10
save xcore.xcell10.xsteer.gb1 xcore.xcell10.xsteer.gb2 xcore.xcell10.out xcore.xcell10.xsteer.go1
save xcore.xcell10.xsteer.go2 xcore.xcell10.xsteer.ip xcore.xcell10.idle xcore.xcell10.xsteer.da
save xcore.xcell10.xsteer.sa1 xcore.xcell10.xsteer.sa2 xcore.xcell10.xsteer.db
save xcore.xcell10.xsteer.sb1 xcore.xcell10.xsteer.sb2 xcore.xcell10.xsteer.dout
save xcore.xcell10.xsteer.do1 xcore.xcell10.xsteer.do2 xcore.xcell10.xls.a xcore.xcell10.xls.b
save xcore.xcell10.xls.x xcore.xcell10.xls.xb xcore.xcell10.xls.xbb xcore.xcell10.outh
save xcore.xcell10.xls.idleb xcore.xcell10.xls.r xcore.xcell10.xls.q xcore.xcell10.xls.p
save xcore.xcell10.xls.rb xcore.xcell10.xls.qb xcore.xcell10.xls.pb xcore.xcell10.xlow.n1
save xcore.xcell10.xlow.n2 xcore.xcell10.xlow.n3 xcore.xcell10.xlow.n4 xcore.gn10
save xcore.xcell10.xhigh.n1 xcore.gp10 xcore.xcell11.xsteer.na ena11 xcore.xcell11.xsteer.ga1
save xcore.xcell11.xsteer.ga2 xcore.xcell11.xsteer.nb enb11 xcore.xcell11.xsteer.gb1
save xcore.xcell11.xsteer.gb2 xcore.xcell11.out xcore.xcell11.xsteer.go1 xcore.xcell11.xsteer.go2
save xcore.xcell11.xsteer.ip xcore.xcell11.idle xcore.xcell11.xsteer.da xcore.xcell11.xsteer.sa1
save xcore.xcell11.xsteer.sa2 xcore.xcell11.xsteer.db xcore.xcell11.xsteer.sb1
save xcore.xcell11.xsteer.sb2 xcore.xcell11.xsteer.dout xcore.xcell11.xsteer.do1
save xcore.xcell11.xsteer.do2 xcore.xcell11.xls.a xcore.xcell11.xls.b xcore.xcell11.xls.x
save xcore.xcell11.xls.xb xcore.xcell11.xls.xbb xcore.xcell11.outh xcore.xcell11.xls.idleb
save xcore.xcell11.xls.r xcore.xcell11.xls.q xcore.xcell11.xls.p xcore.xcell11.xls.rb
save xcore.xcell11.xls.qb xcore.xcell11.xls.pb xcore.xcell11.xlow.n1 xcore.xcell11.xlow.n2
save xcore.xcell11.xlow.n3 xcore.xcell11.xlow.n4 xcore.gn11 xcore.xcell11.xhigh.n1 xcore.gp11
save xcore.xcell12.xsteer.na ena12 xcore.xcell12.xsteer.ga1 xcore.xcell12.xsteer.ga2
save xcore.xcell12.xsteer.nb enb12 xcore.xcell12.xsteer.gb1 xcore.xcell12.xsteer.gb2
save xcore.xcell12.out xcore.xcell12.xsteer.go1 xcore.xcell12.xsteer.go2 xcore.xcell12.xsteer.ip
save xcore.xcell12.idle xcore.xcell12.xsteer.da xcore.xcell12.xsteer.sa1 xcore.xcell12.xsteer.sa2
save xcore.xcell12.xsteer.db xcore.xcell12.xsteer.sb1 xcore.xcell12.xsteer.sb2
save xcore.xcell12.xsteer.dout xcore.xcell12.xsteer.do1 xcore.xcell12.xsteer.do2 xcore.xcell12.xls.a
save xcore.xcell12.xls.b xcore.xcell12.xls.x xcore.xcell12.xls.xb xcore.xcell12.xls.xbb
save xcore.xcell12.outh xcore.xcell12.xls.idleb xcore.xcell12.xls.r xcore.xcell12.xls.q
save xcore.xcell12.xls.p xcore.xcell12.xls.rb xcore.xcell12.xls.qb xcore.xcell12.xls.pb
save xcore.xcell12.xlow.n1 xcore.xcell12.xlow.n2 xcore.xcell12.xlow.n3 xcore.xcell12.xlow.n4
save xcore.gn12 xcore.xcell12.xhigh.n1 xcore.gp12 xcore.xcell13.xsteer.na ena13
save xcore.xcell13.xsteer.ga1 xcore.xcell13.xsteer.ga2 xcore.xcell13.xsteer.nb enb13
save xcore.xcell13.xsteer.gb1 xcore.xcell13.xsteer.gb2 xcore.xcell13.out xcore.xcell13.xsteer.go1
save xcore.xcell13.xsteer.go2 xcore.xcell13.xsteer.ip xcore.xcell13.idle xcore.xcell13.xsteer.da
save xcore.xcell13.xsteer.sa1 xcore.xcell13.xsteer.sa2 xcore.xcell13.xsteer.db
save xcore.xcell13.xsteer.sb1 xcore.xcell13.xsteer.sb2 xcore.xcell13.xsteer.dout
save xcore.xcell13.xsteer.do1 xcore.xcell13.xsteer.do2 xcore.xcell13.xls.a xcore.xcell13.xls.b
save xcore.xcell13.xls.x xcore.xcell13.xls.xb xcore.xcell13.xls.xbb xcore.xcell13.outh
save xcore.xcell13.xls.idleb xcore.xcell13.xls.r xcore.xcell13.xls.q xcore.xcell13.xls.p
save xcore.xcell13.xls.rb xcore.xcell13.xls.qb xcore.xcell13.xls.pb xcore.xcell13.xlow.n1
save xcore.xcell13.xlow.n2 xcore.xcell13.xlow.n3 xcore.xcell13.xlow.n4 xcore.gn13
save xcore.xcell13.xhigh.n1 xcore.gp13 xcore.xcell14.xsteer.na ena14 xcore.xcell14.xsteer.ga1
save xcore.xcell14.xsteer.ga2 xcore.xcell14.xsteer.nb enb14 xcore.xcell14.xsteer.gb1
save xcore.xcell14.xsteer.gb2 xcore.xcell14.out xcore.xcell14.xsteer.go1 xcore.xcell14.xsteer.go2
save xcore.xcell14.xsteer.ip xcore.xcell14.idle xcore.xcell14.xsteer.da xcore.xcell14.xsteer.sa1
save xcore.xcell14.xsteer.sa2 xcore.xcell14.xsteer.db xcore.xcell14.xsteer.sb1
save xcore.xcell14.xsteer.sb2 xcore.xcell14.xsteer.dout xcore.xcell14.xsteer.do1
save xcore.xcell14.xsteer.do2 xcore.xcell14.xls.a xcore.xcell14.xls.b xcore.xcell14.xls.x
save xcore.xcell14.xls.xb xcore.xcell14.xls.xbb xcore.xcell14.outh xcore.xcell14.xls.idleb
save xcore.xcell14.xls.r xcore.xcell14.xls.q xcore.xcell14.xls.p xcore.xcell14.xls.rb
save xcore.xcell14.xls.qb xcore.xcell14.xls.pb xcore.xcell14.xlow.n1 xcore.xcell14.xlow.n2
save xcore.xcell14.xlow.n3 xcore.xcell14.xlow.n4 xcore.gn14 xcore.xcell14.xhigh.n1 xcore.gp14
save xcore.xcell15.xsteer.na ena15 xcore.xcell15.xsteer.ga1 xcore.xcell15.xsteer.ga2
save xcore.xcell15.xsteer.nb enb15 xcore.xcell15.xsteer.gb1 xcore.xcell15.xsteer.gb2
save xcore.xcell15.out xcore.xcell15.xsteer.go1 xcore.xcell15.xsteer.go2 xcore.xcell15.xsteer.ip
save xcore.xcell15.idle xcore.xcell15.xsteer.da xcore.xcell15.xsteer.sa1 xcore.xcell15.xsteer.sa2
save xcore.xcell15.xsteer.db xcore.xcell15.xsteer.sb1 xcore.xcell15.xsteer.sb2
save xcore.xcell15.xsteer.dout xcore.xcell15.xsteer.do1 xcore.xcell15.xsteer.do2 xcore.xcell15.xls.a
save xcore.xcell15.xls.b xcore.xcell15.xls.x xcore.xcell15.xls.xb xcore.xcell15.xls.xbb
save xcore.xcell15.outh xcore.xcell15.xls.idleb xcore.xcell15.xls.r xcore.xcell15.xls.q
save xcore.xcell15.xls.p xcore.xcell15.xls.rb xcore.xcell15.xls.qb xcore.xcell15.xls.pb
save xcore.xcell15.xlow.n1 xcore.xcell15.xlow.n2 xcore.xcell15.xlow.n3 xcore.xcell15.xlow.n4
save xcore.gn15 xcore.xcell15.xhigh.n1 xcore.gp15 xcore.xcell16.xsteer.na ena16
save xcore.xcell16.xsteer.ga1 xcore.xcell16.xsteer.ga2 xcore.xcell16.xsteer.nb enb16
save xcore.xcell16.xsteer.gb1 xcore.xcell16.xsteer.gb2 xcore.xcell16.out xcore.xcell16.xsteer.go1
save xcore.xcell16.xsteer.go2 xcore.xcell16.xsteer.ip xcore.xcell16.idle xcore.xcell16.xsteer.da
save xcore.xcell16.xsteer.sa1 xcore.xcell16.xsteer.sa2 xcore.xcell16.xsteer.db
save xcore.xcell16.xsteer.sb1 xcore.xcell16.xsteer.sb2 xcore.xcell16.xsteer.dout
save xcore.xcell16.xsteer.do1 xcore.xcell16.xsteer.do2 xcore.xcell16.xls.a xcore.xcell16.xls.b
save xcore.xcell16.xls.x xcore.xcell16.xls.xb xcore.xcell16.xls.xbb xcore.xcell16.outh
save xcore.xcell16.xls.idleb xcore.xcell16.xls.r xcore.xcell16.xls.q xcore.xcell16.xls.p
save xcore.xcell16.xls.rb xcore.xcell16.xls.qb xcore.xcell16.xls.pb xcore.xcell16.xlow.n1
save xcore.xcell16.xlow.n2 xcore.xcell16.xlow.n3 xcore.xcell16.xlow.n4 xcore.gn16
save xcore.xcell16.xhigh.n1 xcore.gp16 xcore.xcell17.xsteer.na ena17 xcore.xcell17.xsteer.ga1
save xcore.xcell17.xsteer.ga2 xcore.xcell17.xsteer.nb enb17 xcore.xcell17.xsteer.gb1
save xcore.xcell17.xsteer.gb2 xcore.xcell17.out xcore.xcell17.xsteer.go1 xcore.xcell17.xsteer.go2
save xcore.xcell17.xsteer.ip xcore.xcell17.idle xcore.xcell17.xsteer.da xcore.xcell17.xsteer.sa1
save xcore.xcell17.xsteer.sa2 xcore.xcell17.xsteer.db xcore.xcell17.xsteer.sb1
save xcore.xcell17.xsteer.sb2 xcore.xcell17.xsteer.dout xcore.xcell17.xsteer.do1
save xcore.xcell17.xsteer.do2 xcore.xcell17.xls.a xcore.xcell17.xls.b xcore.xcell17.xls.x
save xcore.xcell17.xls.xb xcore.xcell17.xls.xbb xcore.xcell17.outh xcore.xcell17.xls.idleb
save xcore.xcell17.xls.r xcore.xcell17.xls.q xcore.xcell17.xls.p xcore.xcell17.xls.rb
save xcore.xcell17.xls.qb xcore.xcell17.xls.pb xcore.xcell17.xlow.n1 xcore.xcell17.xlow.n2
save xcore.xcell17.xlow.n3 xcore.xcell17.xlow.n4 xcore.gn17 xcore.xcell17.xhigh.n1 xcore.gp17
save xcore.xcell18.xsteer.na ena18 xcore.xcell18.xsteer.ga1 xcore.xcell18.xsteer.ga2
save xcore.xcell18.xsteer.nb enb18 xcore.xcell18.xsteer.gb1 xcore.xcell18.xsteer.gb2
save xcore.xcell18.out xcore.xcell18.xsteer.go1 xcore.xcell18.xsteer.go2 xcore.xcell18.xsteer.ip
save xcore.xcell18.idle xcore.xcell18.xsteer.da xcore.xcell18.xsteer.sa1 xcore.xcell18.xsteer.sa2
save xcore.xcell18.xsteer.db xcore.xcell18.xsteer.sb1 xcore.xcell18.xsteer.sb2
save xcore.xcell18.xsteer.dout xcore.xcell18.xsteer.do1 xcore.xcell18.xsteer.do2 xcore.xcell18.xls.a
save xcore.xcell18.xls.b xcore.xcell18.xls.x xcore.xcell18.xls.xb xcore.xcell18.xls.xbb
save xcore.xcell18.outh xcore.xcell18.xls.idleb xcore.xcell18.xls.r xcore.xcell18.xls.q
save xcore.xcell18.xls.p xcore.xcell18.xls.rb xcore.xcell18.xls.qb xcore.xcell18.xls.pb
save xcore.xcell18.xlow.n1 xcore.xcell18.xlow.n2 xcore.xcell18.xlow.n3 xcore.xcell18.xlow.n4
save xcore.gn18 xcore.xcell18.xhigh.n1 xcore.gp18 xcore.xcell19.xsteer.na ena19
save xcore.xcell19.xsteer.ga1 xcore.xcell19.xsteer.ga2 xcore.xcell19.xsteer.nb enb19
save xcore.xcell19.xsteer.gb1 xcore.xcell19.xsteer.gb2 xcore.xcell19.out xcore.xcell19.xsteer.go1
save xcore.xcell19.xsteer.go2 xcore.xcell19.xsteer.ip xcore.xcell19.idle xcore.xcell19.xsteer.da
save xcore.xcell19.xsteer.sa1 xcore.xcell19.xsteer.sa2 xcore.xcell19.xsteer.db
save xcore.xcell19.xsteer.sb1 xcore.xcell19.xsteer.sb2 xcore.xcell19.xsteer.dout
save xcore.xcell19.xsteer.do1 xcore.xcell19.xsteer.do2 xcore.xcell19.xls.a xcore.xcell19.xls.b
save xcore.xcell19.xls.x xcore.xcell19.xls.xb xcore.xcell19.xls.xbb xcore.xcell19.outh
save xcore.xcell19.xls.idleb xcore.xcell19.xls.r xcore.xcell19.xls.q xcore.xcell19.xls.p
save xcore.xcell19.xls.rb xcore.xcell19.xls.qb xcore.xcell19.xls.pb xcore.xcell19.xlow.n1
save xcore.xcell19.xlow.n2 xcore.xcell19.xlow.n3 xcore.xcell19.xlow.n4 xcore.gn19
save xcore.xcell19.xhigh.n1 xcore.gp19 xcore.xcell20.xsteer.na ena20 xcore.xcell20.xsteer.ga1
save xcore.xcell20.xsteer.ga2 xcore.xcell20.xsteer.nb enb20 xcore.xcell20.xsteer.gb1
save xcore.xcell20.xsteer.gb2 xcore.xcell20.out xcore.xcell20.xsteer.go1 xcore.xcell20.xsteer.go2
save xcore.xcell20.xsteer.ip xcore.xcell20.idle xcore.xcell20.xsteer.da xcore.xcell20.xsteer.sa1
save xcore.xcell20.xsteer.sa2 xcore.xcell20.xsteer.db xcore.xcell20.xsteer.sb1
save xcore.xcell20.xsteer.sb2 xcore.xcell20.xsteer.dout xcore.xcell20.xsteer.do1
save xcore.xcell20.xsteer.do2 xcore.xcell20.xls.a xcore.xcell20.xls.b xcore.xcell20.xls.x
save xcore.xcell20.xls.xb xcore.xcell20.xls.xbb xcore.xcell20.outh xcore.xcell20.xls.idleb
save xcore.xcell20.xls.r xcore.xcell20.xls.q xcore.xcell20.xls.p xcore.xcell20.xls.rb
save xcore.xcell20.xls.qb xcore.xcell20.xls.pb xcore.xcell20.xlow.n1 xcore.xcell20.xlow.n2
save xcore.xcell20.xlow.n3 xcore.xcell20.xlow.n4 xcore.gn20 xcore.xcell20.xhigh.n1 xcore.gp20
save xcore.xcell21.xsteer.na ena21 xcore.xcell21.xsteer.ga1 xcore.xcell21.xsteer.ga2
save xcore.xcell21.xsteer.nb enb21 xcore.xcell21.xsteer.gb1 xcore.xcell21.xsteer.gb2
save xcore.xcell21.out xcore.xcell21.xsteer.go1 xcore.xcell21.xsteer.go2 xcore.xcell21.xsteer.ip
save xcore.xcell21.idle xcore.xcell21.xsteer.da xcore.xcell21.xsteer.sa1 xcore.xcell21.xsteer.sa2
save xcore.xcell21.xsteer.db xcore.xcell21.xsteer.sb1 xcore.xcell21.xsteer.sb2
save xcore.xcell21.xsteer.dout xcore.xcell21.xsteer.do1 xcore.xcell21.xsteer.do2 xcore.xcell21.xls.a
save xcore.xcell21.xls.b xcore.xcell21.xls.x xcore.xcell21.xls.xb xcore.xcell21.xls.xbb
save xcore.xcell21.outh xcore.xcell21.xls.idleb xcore.xcell21.xls.r xcore.xcell21.xls.q
save xcore.xcell21.xls.p xcore.xcell21.xls.rb xcore.xcell21.xls.qb xcore.xcell21.xls.pb
save xcore.xcell21.xlow.n1 xcore.xcell21.xlow.n2 xcore.xcell21.xlow.n3 xcore.xcell21.xlow.n4
save xcore.gn21 xcore.xcell21.xhigh.n1 xcore.gp21 xcore.xcell22.xsteer.na ena22
save xcore.xcell22.xsteer.ga1 xcore.xcell22.xsteer.ga2 xcore.xcell22.xsteer.nb enb22
save xcore.xcell22.xsteer.gb1 xcore.xcell22.xsteer.gb2 xcore.xcell22.out xcore.xcell22.xsteer.go1
save xcore.xcell22.xsteer.go2 xcore.xcell22.xsteer.ip xcore.xcell22.idle xcore.xcell22.xsteer.da
save xcore.xcell22.xsteer.sa1 xcore.xcell22.xsteer.sa2 xcore.xcell22.xsteer.db
save xcore.xcell22.xsteer.sb1 xcore.xcell22.xsteer.sb2 xcore.xcell22.xsteer.dout
save xcore.xcell22.xsteer.do1 xcore.xcell22.xsteer.do2 xcore.xcell22.xls.a xcore.xcell22.xls.b
save xcore.xcell22.xls.x xcore.xcell22.xls.xb xcore.xcell22.xls.xbb xcore.xcell22.outh
save xcore.xcell22.xls.idleb xcore.xcell22.xls.r xcore.xcell22.xls.q xcore.xcell22.xls.p
save xcore.xcell22.xls.rb xcore.xcell22.xls.qb xcore.xcell22.xls.pb xcore.xcell22.xlow.n1
save xcore.xcell22.xlow.n2 xcore.xcell22.xlow.n3 xcore.xcell22.xlow.n4 xcore.gn22
save xcore.xcell22.xhigh.n1 xcore.gp22 xcore.xcell23.xsteer.na ena23 xcore.xcell23.xsteer.ga1
save xcore.xcell23.xsteer.ga2 xcore.xcell23.xsteer.nb enb23 xcore.xcell23.xsteer.gb1
save xcore.xcell23.xsteer.gb2 xcore.xcell23.out xcore.xcell23.xsteer.go1 xcore.xcell23.xsteer.go2
save xcore.xcell23.xsteer.ip xcore.xcell23.idle xcore.xcell23.xsteer.da xcore.xcell23.xsteer.sa1
save xcore.xcell23.xsteer.sa2 xcore.xcell23.xsteer.db xcore.xcell23.xsteer.sb1
save xcore.xcell23.xsteer.sb2 xcore.xcell23.xsteer.dout xcore.xcell23.xsteer.do1
save xcore.xcell23.xsteer.do2 xcore.xcell23.xls.a xcore.xcell23.xls.b xcore.xcell23.xls.x
save xcore.xcell23.xls.xb xcore.xcell23.xls.xbb xcore.xcell23.outh xcore.xcell23.xls.idleb
save xcore.xcell23.xls.r xcore.xcell23.xls.q xcore.xcell23.xls.p xcore.xcell23.xls.rb
save xcore.xcell23.xls.qb xcore.xcell23.xls.pb xcore.xcell23.xlow.n1 xcore.xcell23.xlow.n2
save xcore.xcell23.xlow.n3 xcore.xcell23.xlow.n4 xcore.gn23 xcore.xcell23.xhigh.n1 xcore.gp23
save xcore.xcell24.xsteer.na ena24 xcore.xcell24.xsteer.ga1 xcore.xcell24.xsteer.ga2
save xcore.xcell24.xsteer.nb enb24 xcore.xcell24.xsteer.gb1 xcore.xcell24.xsteer.gb2
save xcore.xcell24.out xcore.xcell24.xsteer.go1 xcore.xcell24.xsteer.go2 xcore.xcell24.xsteer.ip
save xcore.xcell24.idle xcore.xcell24.xsteer.da xcore.xcell24.xsteer.sa1 xcore.xcell24.xsteer.sa2
save xcore.xcell24.xsteer.db xcore.xcell24.xsteer.sb1 xcore.xcell24.xsteer.sb2
save xcore.xcell24.xsteer.dout xcore.xcell24.xsteer.do1 xcore.xcell24.xsteer.do2 xcore.xcell24.xls.a
save xcore.xcell24.xls.b xcore.xcell24.xls.x xcore.xcell24.xls.xb xcore.xcell24.xls.xbb
save xcore.xcell24.outh xcore.xcell24.xls.idleb xcore.xcell24.xls.r xcore.xcell24.xls.q
save xcore.xcell24.xls.p xcore.xcell24.xls.rb xcore.xcell24.xls.qb xcore.xcell24.xls.pb
save xcore.xcell24.xlow.n1 xcore.xcell24.xlow.n2 xcore.xcell24.xlow.n3 xcore.xcell24.xlow.n4
save xcore.gn24 xcore.xcell24.xhigh.n1 xcore.gp24 xcore.xcell25.xsteer.na ena25
save xcore.xcell25.xsteer.ga1 xcore.xcell25.xsteer.ga2 xcore.xcell25.xsteer.nb enb25
save xcore.xcell25.xsteer.gb1 xcore.xcell25.xsteer.gb2 xcore.xcell25.out xcore.xcell25.xsteer.go1
save xcore.xcell25.xsteer.go2 xcore.xcell25.xsteer.ip xcore.xcell25.idle xcore.xcell25.xsteer.da
save xcore.xcell25.xsteer.sa1 xcore.xcell25.xsteer.sa2 xcore.xcell25.xsteer.db
save xcore.xcell25.xsteer.sb1 xcore.xcell25.xsteer.sb2 xcore.xcell25.xsteer.dout
save xcore.xcell25.xsteer.do1 xcore.xcell25.xsteer.do2 xcore.xcell25.xls.a xcore.xcell25.xls.b
save xcore.xcell25.xls.x xcore.xcell25.xls.xb xcore.xcell25.xls.xbb xcore.xcell25.outh
save xcore.xcell25.xls.idleb xcore.xcell25.xls.r xcore.xcell25.xls.q xcore.xcell25.xls.p
save xcore.xcell25.xls.rb xcore.xcell25.xls.qb xcore.xcell25.xls.pb xcore.xcell25.xlow.n1
save xcore.xcell25.xlow.n2 xcore.xcell25.xlow.n3 xcore.xcell25.xlow.n4 xcore.gn25
save xcore.xcell25.xhigh.n1 xcore.gp25 xcore.xcell26.xsteer.na ena26 xcore.xcell26.xsteer.ga1
save xcore.xcell26.xsteer.ga2 xcore.xcell26.xsteer.nb enb26 xcore.xcell26.xsteer.gb1
save xcore.xcell26.xsteer.gb2 xcore.xcell26.out xcore.xcell26.xsteer.go1 xcore.xcell26.xsteer.go2
save xcore.xcell26.xsteer.ip xcore.xcell26.idle xcore.xcell26.xsteer.da xcore.xcell26.xsteer.sa1
save xcore.xcell26.xsteer.sa2 xcore.xcell26.xsteer.db xcore.xcell26.xsteer.sb1
save xcore.xcell26.xsteer.sb2 xcore.xcell26.xsteer.dout xcore.xcell26.xsteer.do1
save xcore.xcell26.xsteer.do2 xcore.xcell26.xls.a xcore.xcell26.xls.b xcore.xcell26.xls.x
save xcore.xcell26.xls.xb xcore.xcell26.xls.xbb xcore.xcell26.outh xcore.xcell26.xls.idleb
save xcore.xcell26.xls.r xcore.xcell26.xls.q xcore.xcell26.xls.p xcore.xcell26.xls.rb
save xcore.xcell26.xls.qb xcore.xcell26.xls.pb xcore.xcell26.xlow.n1 xcore.xcell26.xlow.n2
save xcore.xcell26.xlow.n3 xcore.xcell26.xlow.n4 xcore.gn26 xcore.xcell26.xhigh.n1 xcore.gp26
save xcore.xcell27.xsteer.na ena27 xcore.xcell27.xsteer.ga1 xcore.xcell27.xsteer.ga2
save xcore.xcell27.xsteer.nb enb27 xcore.xcell27.xsteer.gb1 xcore.xcell27.xsteer.gb2
save xcore.xcell27.out xcore.xcell27.xsteer.go1 xcore.xcell27.xsteer.go2 xcore.xcell27.xsteer.ip
save xcore.xcell27.idle xcore.xcell27.xsteer.da xcore.xcell27.xsteer.sa1 xcore.xcell27.xsteer.sa2
save xcore.xcell27.xsteer.db xcore.xcell27.xsteer.sb1 xcore.xcell27.xsteer.sb2
save xcore.xcell27.xsteer.dout xcore.xcell27.xsteer.do1 xcore.xcell27.xsteer.do2 xcore.xcell27.xls.a
save xcore.xcell27.xls.b xcore.xcell27.xls.x xcore.xcell27.xls.xb xcore.xcell27.xls.xbb
save xcore.xcell27.outh xcore.xcell27.xls.idleb xcore.xcell27.xls.r xcore.xcell27.xls.q
save xcore.xcell27.xls.p xcore.xcell27.xls.rb xcore.xcell27.xls.qb xcore.xcell27.xls.pb
save xcore.xcell27.xlow.n1 xcore.xcell27.xlow.n2 xcore.xcell27.xlow.n3 xcore.xcell27.xlow.n4
save xcore.gn27 xcore.xcell27.xhigh.n1 xcore.gp27 xcore.xcell28.xsteer.na ena28
save xcore.xcell28.xsteer.ga1 xcore.xcell28.xsteer.ga2 xcore.xcell28.xsteer.nb enb28
save xcore.xcell28.xsteer.gb1 xcore.xcell28.xsteer.gb2 xcore.xcell28.out xcore.xcell28.xsteer.go1
save xcore.xcell28.xsteer.go2 xcore.xcell28.xsteer.ip xcore.xcell28.idle xcore.xcell28.xsteer.da
save xcore.xcell28.xsteer.sa1 xcore.xcell28.xsteer.sa2 xcore.xcell28.xsteer.db
save xcore.xcell28.xsteer.sb1 xcore.xcell28.xsteer.sb2 xcore.xcell28.xsteer.dout
save xcore.xcell28.xsteer.do1 xcore.xcell28.xsteer.do2 xcore.xcell28.xls.a xcore.xcell28.xls.b
save xcore.xcell28.xls.x xcore.xcell28.xls.xb xcore.xcell28.xls.xbb xcore.xcell28.outh
save xcore.xcell28.xls.idleb xcore.xcell28.xls.r xcore.xcell28.xls.q xcore.xcell28.xls.p
save xcore.xcell28.xls.rb xcore.xcell28.xls.qb xcore.xcell28.xls.pb xcore.xcell28.xlow.n1
save xcore.xcell28.xlow.n2 xcore.xcell28.xlow.n3 xcore.xcell28.xlow.n4 xcore.gn28
save xcore.xcell28.xhigh.n1 xcore.gp28 xcore.xcell29.xsteer.na ena29 xcore.xcell29.xsteer.ga1
save xcore.xcell29.xsteer.ga2 xcore.xcell29.xsteer.nb enb29 xcore.xcell29.xsteer.gb1
save xcore.xcell29.xsteer.gb2 xcore.xcell29.out xcore.xcell29.xsteer.go1 xcore.xcell29.xsteer.go2
save xcore.xcell29.xsteer.ip xcore.xcell29.idle xcore.xcell29.xsteer.da xcore.xcell29.xsteer.sa1
save xcore.xcell29.xsteer.sa2 xcore.xcell29.xsteer.db xcore.xcell29.xsteer.sb1
save xcore.xcell29.xsteer.sb2 xcore.xcell29.xsteer.dout xcore.xcell29.xsteer.do1
save xcore.xcell29.xsteer.do2 xcore.xcell29.xls.a xcore.xcell29.xls.b xcore.xcell29.xls.x
save xcore.xcell29.xls.xb xcore.xcell29.xls.xbb xcore.xcell29.outh xcore.xcell29.xls.idleb
save xcore.xcell29.xls.r xcore.xcell29.xls.q xcore.xcell29.xls.p xcore.xcell29.xls.rb
save xcore.xcell29.xls.qb xcore.xcell29.xls.pb xcore.xcell29.xlow.n1 xcore.xcell29.xlow.n2
save xcore.xcell29.xlow.n3 xcore.xcell29.xlow.n4 xcore.gn29 xcore.xcell29.xhigh.n1 xcore.gp29
save xcore.xcell30.xsteer.na ena30 xcore.xcell30.xsteer.ga1 xcore.xcell30.xsteer.ga2
save xcore.xcell30.xsteer.nb enb30 xcore.xcell30.xsteer.gb1 xcore.xcell30.xsteer.gb2
save xcore.xcell30.out xcore.xcell30.xsteer.go1 xcore.xcell30.xsteer.go2 xcore.xcell30.xsteer.ip
save xcore.xcell30.idle xcore.xcell30.xsteer.da xcore.xcell30.xsteer.sa1 xcore.xcell30.xsteer.sa2
save xcore.xcell30.xsteer.db xcore.xcell30.xsteer.sb1 xcore.xcell30.xsteer.sb2
save xcore.xcell30.xsteer.dout xcore.xcell30.xsteer.do1 xcore.xcell30.xsteer.do2 xcore.xcell30.xls.a
save xcore.xcell30.xls.b xcore.xcell30.xls.x xcore.xcell30.xls.xb xcore.xcell30.xls.xbb
save xcore.xcell30.outh xcore.xcell30.xls.idleb xcore.xcell30.xls.r xcore.xcell30.xls.q
save xcore.xcell30.xls.p xcore.xcell30.xls.rb xcore.xcell30.xls.qb xcore.xcell30.xls.pb
save xcore.xcell30.xlow.n1 xcore.xcell30.xlow.n2 xcore.xcell30.xlow.n3 xcore.xcell30.xlow.n4
save xcore.gn30 xcore.xcell30.xhigh.n1 xcore.gp30 xcore.xcell31.xsteer.na ena31
save xcore.xcell31.xsteer.ga1 xcore.xcell31.xsteer.ga2 xcore.xcell31.xsteer.nb enb31
save xcore.xcell31.xsteer.gb1 xcore.xcell31.xsteer.gb2 xcore.xcell31.out xcore.xcell31.xsteer.go1
save xcore.xcell31.xsteer.go2 xcore.xcell31.xsteer.ip xcore.xcell31.idle xcore.xcell31.xsteer.da
save xcore.xcell31.xsteer.sa1 xcore.xcell31.xsteer.sa2 xcore.xcell31.xsteer.db
save xcore.xcell31.xsteer.sb1 xcore.xcell31.xsteer.sb2 xcore.xcell31.xsteer.dout
save xcore.xcell31.xsteer.do1 xcore.xcell31.xsteer.do2 xcore.xcell31.xls.a xcore.xcell31.xls.b
save xcore.xcell31.xls.x xcore.xcell31.xls.xb xcore.xcell31.xls.xbb xcore.xcell31.outh
save xcore.xcell31.xls.idleb xcore.xcell31.xls.r xcore.xcell31.xls.q xcore.xcell31.xls.p
save xcore.xcell31.xls.rb xcore.xcell31.xls.qb xcore.xcell31.xls.pb xcore.xcell31.xlow.n1
save xcore.xcell31.xlow.n2 xcore.xcell31.xlow.n3 xcore.xcell31.xlow.n4 xcore.gn31
save xcore.xcell31.xhigh.n1 xcore.gp31 xcore.xarray.xs1.nmid xcore.xarray.xs1.out
save xcore.xarray.xs1.pmid xcore.xarray.xs2.nmid xcore.xarray.xs2.out xcore.xarray.xs2.pmid
save xcore.xarray.xs3.nmid xcore.xarray.xs3.out xcore.xarray.xs3.pmid xcore.xarray.xs4.nmid
save xcore.xarray.xs4.out xcore.xarray.xs4.pmid xcore.xarray.xs5.nmid xcore.xarray.xs5.out
save xcore.xarray.xs5.pmid xcore.xarray.xs6.nmid xcore.xarray.xs6.out xcore.xarray.xs6.pmid
save xcore.xarray.xs7.nmid xcore.xarray.xs7.out xcore.xarray.xs7.pmid xcore.xarray.xs8.nmid
save xcore.xarray.xs8.out xcore.xarray.xs8.pmid xcore.xarray.xs9.nmid xcore.xarray.xs9.out
save xcore.xarray.xs9.pmid xcore.xarray.xs10.nmid xcore.xarray.xs10.out xcore.xarray.xs10.pmid
save xcore.xarray.xs11.nmid xcore.xarray.xs11.out xcore.xarray.xs11.pmid xcore.xarray.xs12.nmid
save xcore.xarray.xs12.out xcore.xarray.xs12.pmid xcore.xarray.xs13.nmid xcore.xarray.xs13.out
save xcore.xarray.xs13.pmid xcore.xarray.xs14.nmid xcore.xarray.xs14.out xcore.xarray.xs14.pmid
save xcore.xarray.xs15.nmid xcore.xarray.xs15.out xcore.xarray.xs15.pmid xcore.xarray.xs16.nmid
save xcore.xarray.xs16.out xcore.xarray.xs16.pmid xcore.xarray.xs17.nmid xcore.xarray.xs17.out
save xcore.xarray.xs17.pmid xcore.xarray.xs18.nmid xcore.xarray.xs18.out xcore.xarray.xs18.pmid
save xcore.xarray.xs19.nmid xcore.xarray.xs19.out xcore.xarray.xs19.pmid xcore.xarray.xs20.nmid
save xcore.xarray.xs20.out xcore.xarray.xs20.pmid xcore.xarray.xs21.nmid xcore.xarray.xs21.out
save xcore.xarray.xs21.pmid xcore.xarray.xs22.nmid xcore.xarray.xs22.out xcore.xarray.xs22.pmid
save xcore.xarray.xs23.nmid xcore.xarray.xs23.out xcore.xarray.xs23.pmid xcore.xarray.xs24.nmid
save xcore.xarray.xs24.out xcore.xarray.xs24.pmid xcore.xarray.xs25.nmid xcore.xarray.xs25.out
save xcore.xarray.xs25.pmid xcore.xarray.xs26.nmid xcore.xarray.xs26.out xcore.xarray.xs26.pmid
save xcore.xarray.xs27.nmid xcore.xarray.xs27.out xcore.xarray.xs27.pmid xcore.xarray.xs28.nmid
save xcore.xarray.xs28.out xcore.xarray.xs28.pmid xcore.xarray.xs29.nmid xcore.xarray.xs29.out
save xcore.xarray.xs29.pmid xcore.xarray.xs30.nmid xcore.xarray.xs30.out xcore.xarray.xs30.pmid
save xcore.xarray.xs31.nmid xcore.xarray.xs31.out xcore.xarray.xs31.pmid xcore.xarray.dnmid
save xcore.xarray.dout xcore.xarray.dpmid xcore.xdecap.dl xcore.xdecap.dh xcore.xfe.bias
save xcore.xfe.mid xcore.xfe.low
