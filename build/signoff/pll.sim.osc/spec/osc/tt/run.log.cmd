cd /work/main/build/signoff/pll.sim.osc/spec/osc/tt && stdbuf -oL ngspice -b /work/main/build/signoff/pll.sim.osc/spec/osc/tt/run.sp
