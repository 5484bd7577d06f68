* Test stand-in for the slicer bench, not a circuit: q follows the inverted input sign after 110 ps, so every decision is wrong.
* The input's sign, from an ideal source, runs down ideal lines into matched loads.
.subckt slicer inp inn ck trim0 trim1 trim2 trim3 trim4 q qb vdd vss params: wire=1
Bsign sign vss V = {vdd}*(0.5 + 0.5*tanh((v(inn) - v(inp))/0.2m))
Tfast sign vss fastend vss z0=50 td=110p
Rfast fastend vss 50
Tslow sign vss slowend vss z0=50 td=125p
Rslow slowend vss 50
Bq q vss V = v(fastend)
Bqb qb vss V = {vdd} - v(q)
.ends slicer
