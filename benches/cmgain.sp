* common-mode gain of a termination cell
vsup vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias

* cmc from a replica unit diode at the cells' rest current
icmc cmc 0 0.667u
xcmc cmc cmc vdd vdd sg13_hv_pmos w=4u l=20u

* inputs and outputs at vcm, driven in common mode one side at a time
* A termination cell's inputs are its own outputs, so its common-mode loop is
* opened here and closed in the figures below with the ladder's node loads.
vinp inp 0 dc 1.2 ac 1
vinn inn 0 dc 1.2 ac 1
voutp outp 0 dc 1.2 ac 0
voutn outn 0 dc 1.2 ac 0
xcell inp inn outp outn cmc vbn vbnc vbp vbpc vdd 0 gmc_gm

* replica tail and cascode at the cell's source voltage, for their output conductance
vtail tail 0 dc 1.9 ac 1
xtail ttail vbp vdd vdd sg13_hv_pmos w=4u l=20u m=3
xtailc tail vbpc ttail vdd sg13_hv_pmos w=12u l=1u

.control
op
let sa_dc = v(xcell.sa)
alter vtail dc = sa_dc
let source_v = sa_dc
let cascode_vsd = v(xcell.ta) - v(xcell.sa)
print source_v cascode_vsd

* drive the inputs in common mode
ac lin 1 10 10
let gcm_ns = real(i(voutp) + i(voutn))/2*1e9
let follower = real(v(xcell.sa) + v(xcell.sb))/2
let tail_gds_ns = -real(i(vtail))*1e9
set gcm = $&gcm_ns
set follower = $&follower
set tail_gds = $&tail_gds_ns

* drive the outputs in common mode
alter vinp ac = 0
alter vinn ac = 0
alter voutp ac = 1
alter voutn ac = 1
alter vtail ac = 0
ac lin 1 10 10
let go_ns = -real(i(voutp) + i(voutn))/2*1e9

* close the loop on each termination node
* Node 1 holds four cell outputs (two input cells, the termination cell and
* the cell fed from node 2) and node 3 two (the cell fed from node 2 and the
* termination cell). Gates and capacitors add no conductance at dc.
let gcm_ns = $gcm
let follower = $follower
let tail_gds_ns = $tail_gds
let tail_share_pct = 100*tail_gds_ns*follower/gcm_ns
let cm_gain_node1 = gcm_ns/(4*go_ns)
let cm_gain_node3 = gcm_ns/(2*go_ns)
let cell_gain = gcm_ns/go_ns
print gcm_ns go_ns cell_gain cm_gain_node1 cm_gain_node3 tail_gds_ns follower tail_share_pct

* tail cascode margin with the inputs at the full-scale peak of V1 near cutoff
alter vinp dc = 1.516
alter vinn dc = 0.884
op
let cascode_vsd_peak = v(xcell.ta) - v(xcell.sa)
print cascode_vsd_peak
.endc
.end
