* one channel as the system sees it: electrodes, body, reference, bias current, gain pins and converter load
* a bench puts its differential source between body and sig, and ties each gsel pin to vdd or vss;
* fs is driven high for fs_len seconds from fs_at, and held low through 10 kohm otherwise, and
* the inp half-cell steps by pop at pop_at (an electrode pop)
.subckt channel vdd vss sig body out gsel0 gsel1 gsel2 params: vos=0 cm=1 cmac=0 fs_at=10u fs_len=0 pop_at=1e6 pop=0
xdut vdd vss inp inn vref ibias g0 g1 g2 fs out bodia

* reference buffer
vref_src vref_buf vss dc {vref}
rvref_src vref_buf vref 10

* bias electrode and 60 Hz interference
rbias_s vref bias_a {rel_s}
rbias_p bias_a bias_b {rel_p}
cbias_p bias_a bias_b {cel_p}
vcm bias_b body dc 0 ac {cmac} sin(0 {cm*vcm_pk} 60)

* inp electrode, carrying the half-cell offset
vhalf sig halfcell pwl(0 {vos} {pop_at} {vos} {pop_at + 1u} {vos + pop})
rp_p halfcell p_a {rel_p}
cp_p halfcell p_a {cel_p}
rp_s p_a inp {rel_s}

* inn electrode, half-cell at zero
rn_p body n_a {rel_p}
cn_p body n_a {cel_p}
rn_s n_a inn {rel_s}

* bias current source
iibias vdd ibias {ibias}
ribias vdd ibias 100meg

* gain pins
rg0 gsel0 g0 10k
rg1 gsel1 g1 10k
rg2 gsel2 g2 10k

* fast-settle pin
vfs fs_drive vss pwl(0 0 {fs_at} 0 {fs_at + 1u} {fs_len > 0 ? vdd : 0} {fs_at + 1u + max(fs_len, 1u)} {fs_len > 0 ? vdd : 0} {fs_at + 2u + max(fs_len, 1u)} 0)
rfs fs_drive fs 10k

* converter sampling capacitor
cconv out vss {cload}
.ends
