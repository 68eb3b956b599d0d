* Level-shifter latches as power-up leaves them with every cell idle (s0a0b0), opened core
* The preset latch (p, pb) has no DC drive, so an operating point alone could leave it in
* either state, and a wrong one is kicked past the rails at the first release. The
* start-up bench shows the state that the ramp gives.
.ic v(xcell1.xls.x)={vdd2} v(xcell1.xls.xb)={vdd} v(xcell1.xls.p)={vdd} v(xcell1.xls.pb)={vdd2}
.ic v(xcell2.xls.x)={vdd2} v(xcell2.xls.xb)={vdd} v(xcell2.xls.p)={vdd} v(xcell2.xls.pb)={vdd2}
.ic v(xcell3.xls.x)={vdd2} v(xcell3.xls.xb)={vdd} v(xcell3.xls.p)={vdd} v(xcell3.xls.pb)={vdd2}
.ic v(xcell4.xls.x)={vdd2} v(xcell4.xls.xb)={vdd} v(xcell4.xls.p)={vdd} v(xcell4.xls.pb)={vdd2}
.ic v(xcell5.xls.x)={vdd2} v(xcell5.xls.xb)={vdd} v(xcell5.xls.p)={vdd} v(xcell5.xls.pb)={vdd2}
.ic v(xcell6.xls.x)={vdd2} v(xcell6.xls.xb)={vdd} v(xcell6.xls.p)={vdd} v(xcell6.xls.pb)={vdd2}
.ic v(xcell7.xls.x)={vdd2} v(xcell7.xls.xb)={vdd} v(xcell7.xls.p)={vdd} v(xcell7.xls.pb)={vdd2}
.ic v(xcell8.xls.x)={vdd2} v(xcell8.xls.xb)={vdd} v(xcell8.xls.p)={vdd} v(xcell8.xls.pb)={vdd2}
.ic v(xcell9.xls.x)={vdd2} v(xcell9.xls.xb)={vdd} v(xcell9.xls.p)={vdd} v(xcell9.xls.pb)={vdd2}
.ic v(xcell10.xls.x)={vdd2} v(xcell10.xls.xb)={vdd} v(xcell10.xls.p)={vdd} v(xcell10.xls.pb)={vdd2}
.ic v(xcell11.xls.x)={vdd2} v(xcell11.xls.xb)={vdd} v(xcell11.xls.p)={vdd} v(xcell11.xls.pb)={vdd2}
.ic v(xcell12.xls.x)={vdd2} v(xcell12.xls.xb)={vdd} v(xcell12.xls.p)={vdd} v(xcell12.xls.pb)={vdd2}
.ic v(xcell13.xls.x)={vdd2} v(xcell13.xls.xb)={vdd} v(xcell13.xls.p)={vdd} v(xcell13.xls.pb)={vdd2}
.ic v(xcell14.xls.x)={vdd2} v(xcell14.xls.xb)={vdd} v(xcell14.xls.p)={vdd} v(xcell14.xls.pb)={vdd2}
.ic v(xcell15.xls.x)={vdd2} v(xcell15.xls.xb)={vdd} v(xcell15.xls.p)={vdd} v(xcell15.xls.pb)={vdd2}
.ic v(xcell16.xls.x)={vdd2} v(xcell16.xls.xb)={vdd} v(xcell16.xls.p)={vdd} v(xcell16.xls.pb)={vdd2}
.ic v(xcell17.xls.x)={vdd2} v(xcell17.xls.xb)={vdd} v(xcell17.xls.p)={vdd} v(xcell17.xls.pb)={vdd2}
.ic v(xcell18.xls.x)={vdd2} v(xcell18.xls.xb)={vdd} v(xcell18.xls.p)={vdd} v(xcell18.xls.pb)={vdd2}
.ic v(xcell19.xls.x)={vdd2} v(xcell19.xls.xb)={vdd} v(xcell19.xls.p)={vdd} v(xcell19.xls.pb)={vdd2}
.ic v(xcell20.xls.x)={vdd2} v(xcell20.xls.xb)={vdd} v(xcell20.xls.p)={vdd} v(xcell20.xls.pb)={vdd2}
.ic v(xcell21.xls.x)={vdd2} v(xcell21.xls.xb)={vdd} v(xcell21.xls.p)={vdd} v(xcell21.xls.pb)={vdd2}
.ic v(xcell22.xls.x)={vdd2} v(xcell22.xls.xb)={vdd} v(xcell22.xls.p)={vdd} v(xcell22.xls.pb)={vdd2}
.ic v(xcell23.xls.x)={vdd2} v(xcell23.xls.xb)={vdd} v(xcell23.xls.p)={vdd} v(xcell23.xls.pb)={vdd2}
.ic v(xcell24.xls.x)={vdd2} v(xcell24.xls.xb)={vdd} v(xcell24.xls.p)={vdd} v(xcell24.xls.pb)={vdd2}
.ic v(xcell25.xls.x)={vdd2} v(xcell25.xls.xb)={vdd} v(xcell25.xls.p)={vdd} v(xcell25.xls.pb)={vdd2}
.ic v(xcell26.xls.x)={vdd2} v(xcell26.xls.xb)={vdd} v(xcell26.xls.p)={vdd} v(xcell26.xls.pb)={vdd2}
.ic v(xcell27.xls.x)={vdd2} v(xcell27.xls.xb)={vdd} v(xcell27.xls.p)={vdd} v(xcell27.xls.pb)={vdd2}
.ic v(xcell28.xls.x)={vdd2} v(xcell28.xls.xb)={vdd} v(xcell28.xls.p)={vdd} v(xcell28.xls.pb)={vdd2}
.ic v(xcell29.xls.x)={vdd2} v(xcell29.xls.xb)={vdd} v(xcell29.xls.p)={vdd} v(xcell29.xls.pb)={vdd2}
.ic v(xcell30.xls.x)={vdd2} v(xcell30.xls.xb)={vdd} v(xcell30.xls.p)={vdd} v(xcell30.xls.pb)={vdd2}
.ic v(xcell31.xls.x)={vdd2} v(xcell31.xls.xb)={vdd} v(xcell31.xls.p)={vdd} v(xcell31.xls.pb)={vdd2}
