* ------------------------------------------------------------------------------
* tahra.spice  --  Second-order delta-sigma modulator, top level
* ------------------------------------------------------------------------------

.subckt tahra INP INN VREFP VREFN VCM CLK MODE DOUT VDD VSS

* clocks
Xclk   CLK ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc VDD VSS clockgen

* loop filter
Xint1  INP INN VREFP VREFN VCM y1p y1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel1p sel1pb sel1n sel1nb MODE VDD VSS integrator1
Xint2  y1p y1n VREFP VREFN VCM y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel2p sel2pb sel2n sel2nb MODE VDD VSS integrator2

* quantiser and DAC drive
Xcmp   y2p y2n phc v vb VDD VSS comparator
Xlat   v vb ph1 ph2 DOUT sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb
+      VDD VSS daclatch

.ends tahra
