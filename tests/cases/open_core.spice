* Two-block core for the opencore tests
.subckt pawcap VDD VSS IN OUT
xfirst IN mid VDD VSS inv $ first stage
+
xsecond mid OUT VDD
+ VSS inv
.ends pawcap
