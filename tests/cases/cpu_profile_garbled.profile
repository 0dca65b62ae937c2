# cpu_profile.py   CPU seconds of each run folder
command   signoff run signoff/esd_pad.toml
root      /work/build/signoff/esd_pad
exit      0
cores     8
affinity  8
wall_s    2.50
user_s    3.50
system_s  0.50
sampled_s 4.00
runs      2
# run  CPU seconds  programs  folder
run  1.00  ngspice  spec/hd/typical
run  3.O0  ngspice,vvp  spec/zap/typical
