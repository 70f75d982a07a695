* Nodes that the shared macro checks read, saved ahead of the run

.control
set bl = ".bl"
set blb = ".blb"
* the column is its extracted netlist, flat, with inner nets named xsense_sn
set sn = ".xsense_sn"
set snb = ".xsense_snb"
save v(clk) v(xmacro.sae) v(xmacro.rbl_done)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.wl$row)
end
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.xcolumn$column$bl) v(xmacro.xcolumn$column$blb)
  save v(xmacro.xcolumn$column$sn) v(xmacro.xcolumn$column$snb)
end
save v(probe_vdd) v(probe_t0) v(probe_tp) v(probe_th)
.endc
