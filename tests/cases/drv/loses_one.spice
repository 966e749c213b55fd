.subckt devnap_bitcell bl blb wl vcell vss
* two smooth inverters on vcell; below 0.295 V q is pulled to vss
bq drive_q vss v = v(vcell) * 0.5 * (1 - tanh(50 * (v(qb) - 0.5 * v(vcell)))) * 0.5 * (1 + tanh(400 * (v(vcell) - 0.295)))
bqb drive_qb vss v = v(vcell) * 0.5 * (1 - tanh(50 * (v(q) - 0.5 * v(vcell))))
rq drive_q q 1meg
rqb drive_qb qb 1meg
cq q vss 1f
cqb qb vss 1f
.ends devnap_bitcell
