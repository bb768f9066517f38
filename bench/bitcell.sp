dav8t bitcell: butterfly curves with the read wordline open and closed, and a write-bitline sweep
.include ../spice/dav8t_bitcell.spice
.param vdd=1.08
.csparam vsup={vdd}

* SUPPLY AND LINES
* The write bitlines hold opposite data, as the write drivers leave them
* between writes, so the lobe of the cell storing 1 sees a leaking 0 line.
vdda vdda 0 {vdd}
vwbl wbl 0 0
vwblb wblb 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 {vdd}
vrbl rbl 0 {vdd}
xcell wbl wblb wwl rbl rwl vdda 0 dav8t_bitcell

* LOOP FORCING
* Each storage node is forced in turn through a resistor that alter switches
* between 1 mohm and 1e15 ohm, so every sweep of a run sees the same
* mismatch draw.
vfq fq 0 0
vfqb fqb 0 0
rfq fq xcell.q 1e15
rfqb fqb xcell.qb 1e15

.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
set filetype=ascii

* READ BUTTERFLY
alter rfq resistance=1e-3
dc vfq 0 $&vsup 0.004
write read_fwd.raw v(xcell.q) v(xcell.qb)
alter rfq resistance=1e15
alter rfqb resistance=1e-3
dc vfqb 0 $&vsup 0.004
write read_rev.raw v(xcell.q) v(xcell.qb)
alter rfqb resistance=1e15

* HOLD BUTTERFLY
alter vrwl dc=0
alter rfq resistance=1e-3
dc vfq 0 $&vsup 0.004
write hold_fwd.raw v(xcell.q) v(xcell.qb)
alter rfq resistance=1e15
alter rfqb resistance=1e-3
dc vfqb 0 $&vsup 0.004
write hold_rev.raw v(xcell.q) v(xcell.qb)
alter rfqb resistance=1e15

* WRITE SWEEP
* The cell starts at q = 1 from the nodeset, with both write bitlines high,
* and WBL is lowered until q falls. The sweep runs below ground so that a
* cell that cannot be written still gives a number.
alter vwblb dc=$&vsup
alter vwbl dc=$&vsup
alter vwwl dc=$&vsup
dc vwbl $&vsup -0.2 -0.004
write write.raw v(wbl) v(xcell.q) v(xcell.qb)
.endc
.end
