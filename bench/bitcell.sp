dav8t bitcell: butterfly curves with the read wordline open and closed, and a write-bitline sweep
.include ../spice/dav8t_bitcell.spice
.param vdd=1.08
.param start_q=1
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

* The write of the second side starts from the other state, so start_q is
* changed and the circuit reset between the sweeps. A reset keeps the run's
* mismatch draw.
.nodeset v(xcell.q)={vdd*start_q} v(xcell.qb)={vdd*(1-start_q)}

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

* WRITE SWEEPS
* The cell starts at q = 1 from the nodeset, with both write bitlines high,
* and WBL is lowered until q falls. Then it starts at q = 0 and WBLB is
* lowered until qb falls. The sweeps run below ground so that a cell that
* cannot be written still gives a number.
alter vwblb dc=$&vsup
alter vwbl dc=$&vsup
alter vwwl dc=$&vsup
dc vwbl $&vsup -0.2 -0.004
write write.raw v(wbl) v(xcell.q) v(xcell.qb)

alterparam start_q=0
reset
alter vwblb dc=$&vsup
alter vwbl dc=$&vsup
alter vwwl dc=$&vsup
dc vwblb $&vsup -0.2 -0.004
write write_b.raw v(wblb) v(xcell.q) v(xcell.qb)
.endc
.end
