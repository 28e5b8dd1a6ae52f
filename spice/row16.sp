* row16: one row of 16 cells on its RD and WR lines
.subckt row16 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rd wr vdd vss
xc0 bl0 blb0 rd wr vdd vss bitcell8t
xc1 bl1 blb1 rd wr vdd vss bitcell8t
xc2 bl2 blb2 rd wr vdd vss bitcell8t
xc3 bl3 blb3 rd wr vdd vss bitcell8t
xc4 bl4 blb4 rd wr vdd vss bitcell8t
xc5 bl5 blb5 rd wr vdd vss bitcell8t
xc6 bl6 blb6 rd wr vdd vss bitcell8t
xc7 bl7 blb7 rd wr vdd vss bitcell8t
xc8 bl8 blb8 rd wr vdd vss bitcell8t
xc9 bl9 blb9 rd wr vdd vss bitcell8t
xc10 bl10 blb10 rd wr vdd vss bitcell8t
xc11 bl11 blb11 rd wr vdd vss bitcell8t
xc12 bl12 blb12 rd wr vdd vss bitcell8t
xc13 bl13 blb13 rd wr vdd vss bitcell8t
xc14 bl14 blb14 rd wr vdd vss bitcell8t
xc15 bl15 blb15 rd wr vdd vss bitcell8t

* wordline wire, estimate: 16 cells at 3.2 um pitch, 0.15 fF/um
crd rd vss 7.7f
cwr wr vss 7.7f
.ends row16
