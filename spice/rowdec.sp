* rowdec: two predecoders and sixteen row drivers
.subckt rowdec ra2 ra3 ra4 ra5 rden wren
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 vdd vss
xlow ra2 ra3 l0b l1b l2b l3b vdd vss predec2
xhigh ra4 ra5 h0b h1b h2b h3b vdd vss predec2
xrow0 l0b h0b rden wren rd0 wr0 vdd vss rowdrv
xrow1 l1b h0b rden wren rd1 wr1 vdd vss rowdrv
xrow2 l2b h0b rden wren rd2 wr2 vdd vss rowdrv
xrow3 l3b h0b rden wren rd3 wr3 vdd vss rowdrv
xrow4 l0b h1b rden wren rd4 wr4 vdd vss rowdrv
xrow5 l1b h1b rden wren rd5 wr5 vdd vss rowdrv
xrow6 l2b h1b rden wren rd6 wr6 vdd vss rowdrv
xrow7 l3b h1b rden wren rd7 wr7 vdd vss rowdrv
xrow8 l0b h2b rden wren rd8 wr8 vdd vss rowdrv
xrow9 l1b h2b rden wren rd9 wr9 vdd vss rowdrv
xrow10 l2b h2b rden wren rd10 wr10 vdd vss rowdrv
xrow11 l3b h2b rden wren rd11 wr11 vdd vss rowdrv
xrow12 l0b h3b rden wren rd12 wr12 vdd vss rowdrv
xrow13 l1b h3b rden wren rd13 wr13 vdd vss rowdrv
xrow14 l2b h3b rden wren rd14 wr14 vdd vss rowdrv
xrow15 l3b h3b rden wren rd15 wr15 vdd vss rowdrv

* predecoded lines and enables run the height of the array, 64 um, estimate
cl0b l0b vss 9.6f
cl1b l1b vss 9.6f
cl2b l2b vss 9.6f
cl3b l3b vss 9.6f
ch0b h0b vss 9.6f
ch1b h1b vss 9.6f
ch2b h2b vss 9.6f
ch3b h3b vss 9.6f
crden rden vss 9.6f
cwren wren vss 9.6f
.ends rowdec
