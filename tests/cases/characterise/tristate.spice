* bp_pad_out_standard stand-in: a three-state buffer whose output gates follow their requests through
* 1 pF, pg behind 1 kOhm and ng behind 2 kOhm. A gate comes within 10 % of its rail RC ln 10 after the
* request switches, 2.303 ns for pg and 4.605 ns for ng. A 1 MOhm keeper draws a floating pad towards
* half of vddio.
.subckt bp_pad_out_standard c2p c2p_en pad vddio vdd vss
Cin_c2p c2p vss 10f
Cin_en c2p_en vss 10f
Bdata data vss V = 0.5 * (1 + tanh(40 * (v(c2p, vss) / v(vdd, vss) - 0.5)))
Benable enable vss V = 0.5 * (1 + tanh(40 * (v(c2p_en, vss) / v(vdd, vss) - 0.5)))
Bpg_request pg_request vss V = v(vddio, vss) * (1 - v(data, vss) * v(enable, vss))
Bng_request ng_request vss V = v(vddio, vss) * (1 - v(data, vss)) * v(enable, vss)
Rpg pg_request pg 1k
Cpg pg vss 1p
Rng ng_request ng 2k
Cng ng vss 1p
Bpull_up vddio pad I = 10m * (1 - v(pg, vss) / v(vddio, vss)) * v(vddio, pad)
Bpull_down pad vss I = 10m * v(ng, vss) / v(vddio, vss) * v(pad, vss)
Cpad pad vss 200f
Rkeep pad half 1meg
Bhalf half vss V = 0.5 * v(vddio, vss)
Rleak_vdd vdd vss 1g
Rleak_vddio vddio vss 2g
.ends bp_pad_out_standard
