* fixture: clepipe with the source, load and pins every bench uses (included by the decks).
* Source per leg: a Norton current source with a 2 kohm res_high_po, both resistors returned
* to one node ns with no other DC path (a passive mixer's baseband floats with the filter).
* Load per leg: 20 kohm res_high_po to the 0.9 V source; 0 V probes vlp/vln measure the
* output current, the current into the load resistors. vsp/vsn carry the source
* resistors' currents. Differential drive: iin puts +i into inp and fin mirrors it as -i
* into inn (i per leg).
* Parameters: code (trim, 0..31), idm (DC differential current per leg), en (enable level).
.param code=12 idm=0 enlev={vdd}
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ven en 0 {enlev}
vt0 t0 0 {vdd*(code%2)}
vt1 t1 0 {vdd*(floor(code/2)%2)}
vt2 t2 0 {vdd*(floor(code/4)%2)}
vt3 t3 0 {vdd*(floor(code/8)%2)}
vt4 t4 0 {vdd*(floor(code/16)%2)}
xdut vdd 0 inp inn outp outn vcm en t0 t1 t2 t3 t4 clepipe
iin ns inj dc {idm} ac 1
vinj inj inp 0
fin inn ns vinj 1
vsp inp rsp 0
vsn inn rsn 0
xrsp rsp ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
xrsn rsn ns 0 sky130_fd_pr__res_high_po w=1 l=4.99
vlp outp lp 0
vln outn ln 0
xrlp lp vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
xrln ln vcm 0 sky130_fd_pr__res_high_po w=1 l=60.4
