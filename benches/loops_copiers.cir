* Copier loops at the biases of both integrators
* Cell A holds and cell B samples, so the regulated cascode of A sees the node as the first
* integrator does during PH2, and that of B as during its own sampling. A 1 GOhm path gives the
* held gate its DC value from the sampling cell.

* First integrator: ten J units for two cells
xj1_mirror j1_mid vbpj vdd vdd sg13_lv_pmos w=160u l=2u ng=20
xj1_cascode node1 vbpc j1_mid vdd sg13_lv_pmos w=160u l=0.5u ng=20
xcopier1a vdd 0 node1 gate1a 0 vdd vbpj loop_rgc1_hold_y loop_rgc1_hold_x vbpc aubsit_copier
xcopier1b vdd 0 node1 gate1b vdd 0 vbpj loop_rgc1_sample_y loop_rgc1_sample_x vbpc aubsit_copier
vinj_rgc1_hold loop_rgc1_hold_x loop_rgc1_hold_y dc 0 ac 0
iinj_rgc1_hold 0 loop_rgc1_hold_x dc 0 ac 0
vinj_rgc1_sample loop_rgc1_sample_x loop_rgc1_sample_y dc 0 ac 0
iinj_rgc1_sample 0 loop_rgc1_sample_x dc 0 ac 0
xstore1a gate1a 0 cap_cmim w=51.5u l=51.5u
xstore1b gate1b 0 cap_cmim w=51.5u l=51.5u
rhold1 gate1a gate1b 1g
cnode1 node1 0 100f

* Second integrator: four J units for two cells
xj2_mirror j2_mid vbpj vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xj2_cascode node2 vbpc j2_mid vdd sg13_lv_pmos w=64u l=0.5u ng=8
xcopier2a vdd 0 node2 gate2a 0 vdd vbpj loop_rgc2_hold_y loop_rgc2_hold_x vbpc aubsit_copier
xcopier2b vdd 0 node2 gate2b vdd 0 vbpj loop_rgc2_sample_y loop_rgc2_sample_x vbpc aubsit_copier
vinj_rgc2_hold loop_rgc2_hold_x loop_rgc2_hold_y dc 0 ac 0
iinj_rgc2_hold 0 loop_rgc2_hold_x dc 0 ac 0
vinj_rgc2_sample loop_rgc2_sample_x loop_rgc2_sample_y dc 0 ac 0
iinj_rgc2_sample 0 loop_rgc2_sample_x dc 0 ac 0
xstore2a gate2a 0 cap_cmim w=36u l=36u
xstore2b gate2b 0 cap_cmim w=36u l=36u
rhold2 gate2a gate2b 1g
cnode2 node2 0 100f
