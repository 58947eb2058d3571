# Benches that named the core's devices

Two benches failed on the first extracted ota, because the extracted netlist numbers its devices
anew (X0, X1, ...) and keeps only the net names.

1. settle read the tail and the two dynamic sources as `@n.xst.xota.xmw1.nsg13_lv_pmos[ids]`:
   "no such vector" voided every run. Fix: copies of XMT, XMW1 and XMW2 in the bench, driven by
   voltage-controlled sources at the core's own node voltages (tail, vbpl, vsw, ny1, ns, ny2), and
   read by their channel current. A copy's drain current through an ammeter was tried first; it
   carries the junction and overlap charging currents, and gave boost_off 57 ns where the channel
   current gives 13.4 ns (schematic, typ). The nets the copies read are labelled in the layout,
   since a layout fault's run sees only labelled nets.
2. returnmap split the o1 loops at the instances XMC1p/n and XMPCp/n by name: "no instance" in the
   extracted core. Fix: a split may name gates instead (scripts/returnmap.py, tests in
   tests/test_returnmap.py): the transistors gated by vbnc or vbpc whose drain or source is o1p
   (or o1n) move to the broken node, which finds the same devices, finger by finger, in either
   netlist.
