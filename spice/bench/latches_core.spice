* Level-shifter latches as power-up leaves them with every cell idle (s0a0b0), whole core
* The preset latch (p, pb) has no DC drive, so an operating point alone could leave it in
* either state, and a wrong one is kicked past the rails at the first release. The
* start-up bench shows the state that the ramp gives.
.ic v(xcore.xcell1.xls.x)={vdd2} v(xcore.xcell1.xls.xb)={vdd} v(xcore.xcell1.xls.p)={vdd} v(xcore.xcell1.xls.pb)={vdd2}
.ic v(xcore.xcell2.xls.x)={vdd2} v(xcore.xcell2.xls.xb)={vdd} v(xcore.xcell2.xls.p)={vdd} v(xcore.xcell2.xls.pb)={vdd2}
.ic v(xcore.xcell3.xls.x)={vdd2} v(xcore.xcell3.xls.xb)={vdd} v(xcore.xcell3.xls.p)={vdd} v(xcore.xcell3.xls.pb)={vdd2}
.ic v(xcore.xcell4.xls.x)={vdd2} v(xcore.xcell4.xls.xb)={vdd} v(xcore.xcell4.xls.p)={vdd} v(xcore.xcell4.xls.pb)={vdd2}
.ic v(xcore.xcell5.xls.x)={vdd2} v(xcore.xcell5.xls.xb)={vdd} v(xcore.xcell5.xls.p)={vdd} v(xcore.xcell5.xls.pb)={vdd2}
.ic v(xcore.xcell6.xls.x)={vdd2} v(xcore.xcell6.xls.xb)={vdd} v(xcore.xcell6.xls.p)={vdd} v(xcore.xcell6.xls.pb)={vdd2}
.ic v(xcore.xcell7.xls.x)={vdd2} v(xcore.xcell7.xls.xb)={vdd} v(xcore.xcell7.xls.p)={vdd} v(xcore.xcell7.xls.pb)={vdd2}
.ic v(xcore.xcell8.xls.x)={vdd2} v(xcore.xcell8.xls.xb)={vdd} v(xcore.xcell8.xls.p)={vdd} v(xcore.xcell8.xls.pb)={vdd2}
.ic v(xcore.xcell9.xls.x)={vdd2} v(xcore.xcell9.xls.xb)={vdd} v(xcore.xcell9.xls.p)={vdd} v(xcore.xcell9.xls.pb)={vdd2}
.ic v(xcore.xcell10.xls.x)={vdd2} v(xcore.xcell10.xls.xb)={vdd} v(xcore.xcell10.xls.p)={vdd} v(xcore.xcell10.xls.pb)={vdd2}
.ic v(xcore.xcell11.xls.x)={vdd2} v(xcore.xcell11.xls.xb)={vdd} v(xcore.xcell11.xls.p)={vdd} v(xcore.xcell11.xls.pb)={vdd2}
.ic v(xcore.xcell12.xls.x)={vdd2} v(xcore.xcell12.xls.xb)={vdd} v(xcore.xcell12.xls.p)={vdd} v(xcore.xcell12.xls.pb)={vdd2}
.ic v(xcore.xcell13.xls.x)={vdd2} v(xcore.xcell13.xls.xb)={vdd} v(xcore.xcell13.xls.p)={vdd} v(xcore.xcell13.xls.pb)={vdd2}
.ic v(xcore.xcell14.xls.x)={vdd2} v(xcore.xcell14.xls.xb)={vdd} v(xcore.xcell14.xls.p)={vdd} v(xcore.xcell14.xls.pb)={vdd2}
.ic v(xcore.xcell15.xls.x)={vdd2} v(xcore.xcell15.xls.xb)={vdd} v(xcore.xcell15.xls.p)={vdd} v(xcore.xcell15.xls.pb)={vdd2}
.ic v(xcore.xcell16.xls.x)={vdd2} v(xcore.xcell16.xls.xb)={vdd} v(xcore.xcell16.xls.p)={vdd} v(xcore.xcell16.xls.pb)={vdd2}
.ic v(xcore.xcell17.xls.x)={vdd2} v(xcore.xcell17.xls.xb)={vdd} v(xcore.xcell17.xls.p)={vdd} v(xcore.xcell17.xls.pb)={vdd2}
.ic v(xcore.xcell18.xls.x)={vdd2} v(xcore.xcell18.xls.xb)={vdd} v(xcore.xcell18.xls.p)={vdd} v(xcore.xcell18.xls.pb)={vdd2}
.ic v(xcore.xcell19.xls.x)={vdd2} v(xcore.xcell19.xls.xb)={vdd} v(xcore.xcell19.xls.p)={vdd} v(xcore.xcell19.xls.pb)={vdd2}
.ic v(xcore.xcell20.xls.x)={vdd2} v(xcore.xcell20.xls.xb)={vdd} v(xcore.xcell20.xls.p)={vdd} v(xcore.xcell20.xls.pb)={vdd2}
.ic v(xcore.xcell21.xls.x)={vdd2} v(xcore.xcell21.xls.xb)={vdd} v(xcore.xcell21.xls.p)={vdd} v(xcore.xcell21.xls.pb)={vdd2}
.ic v(xcore.xcell22.xls.x)={vdd2} v(xcore.xcell22.xls.xb)={vdd} v(xcore.xcell22.xls.p)={vdd} v(xcore.xcell22.xls.pb)={vdd2}
.ic v(xcore.xcell23.xls.x)={vdd2} v(xcore.xcell23.xls.xb)={vdd} v(xcore.xcell23.xls.p)={vdd} v(xcore.xcell23.xls.pb)={vdd2}
.ic v(xcore.xcell24.xls.x)={vdd2} v(xcore.xcell24.xls.xb)={vdd} v(xcore.xcell24.xls.p)={vdd} v(xcore.xcell24.xls.pb)={vdd2}
.ic v(xcore.xcell25.xls.x)={vdd2} v(xcore.xcell25.xls.xb)={vdd} v(xcore.xcell25.xls.p)={vdd} v(xcore.xcell25.xls.pb)={vdd2}
.ic v(xcore.xcell26.xls.x)={vdd2} v(xcore.xcell26.xls.xb)={vdd} v(xcore.xcell26.xls.p)={vdd} v(xcore.xcell26.xls.pb)={vdd2}
.ic v(xcore.xcell27.xls.x)={vdd2} v(xcore.xcell27.xls.xb)={vdd} v(xcore.xcell27.xls.p)={vdd} v(xcore.xcell27.xls.pb)={vdd2}
.ic v(xcore.xcell28.xls.x)={vdd2} v(xcore.xcell28.xls.xb)={vdd} v(xcore.xcell28.xls.p)={vdd} v(xcore.xcell28.xls.pb)={vdd2}
.ic v(xcore.xcell29.xls.x)={vdd2} v(xcore.xcell29.xls.xb)={vdd} v(xcore.xcell29.xls.p)={vdd} v(xcore.xcell29.xls.pb)={vdd2}
.ic v(xcore.xcell30.xls.x)={vdd2} v(xcore.xcell30.xls.xb)={vdd} v(xcore.xcell30.xls.p)={vdd} v(xcore.xcell30.xls.pb)={vdd2}
.ic v(xcore.xcell31.xls.x)={vdd2} v(xcore.xcell31.xls.xb)={vdd} v(xcore.xcell31.xls.p)={vdd} v(xcore.xcell31.xls.pb)={vdd2}
