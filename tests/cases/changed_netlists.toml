# Changed netlists of the drawn cells, one device line each. A generator
# either draws the change, and signoff's drc and lvs then pass on it, or
# refuses it with a message that holds every word of names.

# the four gate moves of the design review's finding DR-35
[[case]]
id = "fadb_mm2_gate_ci"
cell = "ember_fadb_1"
line = "MM2 COI CI CI pmos"
names = ["MM2", "CI"]
about = "MM2's gate moved between HB and CI; the finding gives the move from CI to HB, and MM2's gate is HB here"

[[case]]
id = "fadb_mm2_source_hb"
cell = "ember_fadb_1"
line = "MM2 COI HB HB pmos"
names = ["MM2", "HB"]
about = "MM2's CI terminal moved to HB, the other reading of the finding's MM2 move"

[[case]]
id = "fadb_md4_gate_a"
cell = "ember_fadb_1"
line = "MD4 H A A pmos"
names = ["MD4", "A"]
about = "MD4's gate moved from B to A"

[[case]]
id = "fadb_ms1_gate_sb"
cell = "ember_fadb_1"
line = "MS1 SB SB VSS nmos"
names = ["MS1", "SB"]
about = "MS1's gate moved from SI to SB"

[[case]]
id = "fadb_mb3_gate_hb"
cell = "ember_fadb_1"
line = "MB3 SI HB H pmos"
names = ["MB3", "HB"]
about = "MB3's gate moved from CI to HB"

# changes that stopped the generators with a KeyError at commit 9e98930
[[case]]
id = "fadb_mb2_gate_n1"
cell = "ember_fadb_1"
line = "MB2 SI n1 CI pmos"
names = ["MB2", "n1"]
about = "MB2's gate moved from H to n1, a net of uncontacted diffusion"

[[case]]
id = "latp_mp2_gate_vdd"
cell = "ember_latp_1"
line = "MP2 G VDD VDD pmos"
names = ["MP2", "VDD"]
about = "MP2's gate tied to VDD"

[[case]]
id = "latp_mn3_gate_n1"
cell = "ember_latp_1"
line = "MN3 X n1 n1 nmos"
names = ["MN3", "n1"]
about = "MN3's gate moved from G to n1, a net of uncontacted diffusion"

# a change that the rows drew at commit 9e98930, clean in drc and failing
# lvs, before they were checked against the device list
[[case]]
id = "latp_mp4_drain_x"
cell = "ember_latp_1"
line = "MP4 X D VDD pmos"
names = ["MP4", "MP3"]
about = "MP4's drain moved from p1 to X"

# changes that the generators draw
[[case]]
id = "latp_mn5_gate_g"
cell = "ember_latp_1"
line = "MN5 XB G VSS nmos"
names = ["MN5", "G"]
about = "MN5's gate moved from X to G"

[[case]]
id = "latp_mn3_gate_d"
cell = "ember_latp_1"
line = "MN3 X D n1 nmos"
names = ["MN3", "D"]
about = "MN3's gate moved from G to the pin D, which then takes a track beside its pin"

[[case]]
id = "fadb_mb2_gate_a"
cell = "ember_fadb_1"
line = "MB2 SI A CI pmos"
names = ["MB2", "A"]
about = "MB2's gate moved from H to A"
