*-------------------------------------------------------------------------------
* mismatch.sp    gain difference of two channels at the top code
*-------------------------------------------------------------------------------

.include ../design/pga_channel.spice

* KLU solves the extracted channel about twice as fast, with the same
* figures. It is kept out of the transients, where it stalled the att-high
* hd3 run at ss_cold, and out of .noise, which it breaks.
.option klu

.param vdd=1.2

vdd    vdd  0    {vdd}

* two channels, each with its own bench current, source and load
bibias1 ibias1 0  i = 100u * tanh(v(ibias1) / 0.05)   $ sinks with a smooth knee near 0.1 V
bibias2 ibias2 0  i = 100u * tanh(v(ibias2) / 0.05)

vsp    srcp 0    dc 0 ac 0.5
vsn    srcn 0    dc 0 ac 0.5 180
rsp1   srcp mixp1 50
rsn1   srcn mixn1 50
csp1   mixp1 0   0.5p
csn1   mixn1 0   0.5p
cbp1   mixp1 inp1 50p
cbn1   mixn1 inn1 50p
rsp2   srcp mixp2 50
rsn2   srcn mixn2 50
csp2   mixp2 0   0.5p
csn2   mixn2 0   0.5p
cbp2   mixp2 inp2 50p
cbn2   mixn2 inn2 50p

* code 15 on both
vc     c    0    {vdd}
rc10   c    code10 1k
rc11   c    code11 1k
rc12   c    code12 1k
rc13   c    code13 1k
rc20   c    code20 1k
rc21   c    code21 1k
rc22   c    code22 1k
rc23   c    code23 1k

* attenuators out, offset loops off
ratt1  att1 0    1k
ratt2  att2 0    1k
rdcoc1 dcoc1 0   1k
rdcoc2 dcoc2 0   1k

xch1   inp1 inn1 outp1 outn1 code10 code11 code12 code13 att1 dcoc1 ibias1 vdd 0 pga_channel
xch2   inp2 inn2 outp2 outn2 code20 code21 code22 code23 att2 dcoc2 ibias2 vdd 0 pga_channel

cop1   outp1 loadp1 100n
con1   outn1 loadn1 100n
rlp1   loadp1 0  50
rln1   loadn1 0  50
cop2   outp2 loadp2 100n
con2   outn2 loadn2 100n
rlp2   loadp2 0  50
rln2   loadn2 0  50

.control
ac lin 1 10meg 10meg
let gain1_db = db((v(loadp1) - v(loadn1)) / (v(inp1) - v(inn1)))
let gain2_db = db((v(loadp2) - v(loadn2)) / (v(inp2) - v(inn2)))
let gain_diff_db = gain1_db - gain2_db
print gain1_db gain2_db gain_diff_db
.endc

.end
