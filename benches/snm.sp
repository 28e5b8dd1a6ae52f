* snm: butterfly curves of one bitcell8t in hold, read and half-select, bitlines at vdd

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrd rd 0 0
vwr wr 0 0
xcell bl blb rd wr vdd 0 bitcell8t

* Loop breakers on the storage nodes. The source not in use stays on its node through 1 TOhm,
* which loads it no more than gmin does.
vfq fq 0 0
rfq fq xcell.q 1e-3
vfqb fqb 0 0
rfqb fqb xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let increment = supply / 360
set top = "$&supply"
set increment = "$&increment"

* hold
alter rfq = 1e-3
alter rfqb = 1e12
dc vfq 0 $top $increment
let forced = v(xcell.q)
let read = v(xcell.qb)
wrdata snm_hold_q.txt forced read
alter rfq = 1e12
alter rfqb = 1e-3
dc vfqb 0 $top $increment
let forced = v(xcell.qb)
let read = v(xcell.q)
wrdata snm_hold_qb.txt forced read

* read
alter vrd dc = $top
alter rfq = 1e-3
alter rfqb = 1e12
dc vfq 0 $top $increment
let forced = v(xcell.q)
let read = v(xcell.qb)
wrdata snm_read_q.txt forced read
alter rfq = 1e12
alter rfqb = 1e-3
dc vfqb 0 $top $increment
let forced = v(xcell.qb)
let read = v(xcell.q)
wrdata snm_read_qb.txt forced read

* half-select
alter vwr dc = $top
alter rfq = 1e-3
alter rfqb = 1e12
dc vfq 0 $top $increment
let forced = v(xcell.q)
let read = v(xcell.qb)
wrdata snm_hs_q.txt forced read
alter rfq = 1e12
alter rfqb = 1e-3
dc vfqb 0 $top $increment
let forced = v(xcell.qb)
let read = v(xcell.q)
wrdata snm_hs_qb.txt forced read
.endc

.end
