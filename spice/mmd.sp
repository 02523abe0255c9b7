* Multi-modulus divider, ratio 16 + p[3:0], fout rises once a cycle
.subckt mmd vdd vss fin p3 p2 p1 p0 fout
Xcell0 vdd vss fin p0 mod1 f1 mod0 mmd_cell_tspc
Xcell1 vdd vss f1 p1 mod2 f2 mod1 mmd_cell
Xcell2 vdd vss f2 p2 mod3 f3 mod2 mmd_cell
Xcell3 vdd vss f3 p3 vdd fout mod3 mmd_cell

* Routes between cells
Cwf1 f1 vss 2f    $ wire load estimate
Cwf2 f2 vss 2f    $ wire load estimate
Cwf3 f3 vss 2f    $ wire load estimate
Cwm1 mod1 vss 2f    $ wire load estimate
Cwm2 mod2 vss 2f    $ wire load estimate
Cwm3 mod3 vss 2f    $ wire load estimate
.ends mmd
