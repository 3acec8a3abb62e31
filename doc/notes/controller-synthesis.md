# Controller synthesis and simulation

- Yosys reported every output undriven in `check -assert` because the kit cells were not loaded as cells. tools/synth.ys reads the Liberty file with `read_liberty -lib` first.
- `splitnets -ports` turned the bus ports into escaped scalar names that the testbench could not connect. The script uses `insbuf` alone, which keeps port aliases out of the netlist.
- Icarus ran the gate netlist only after the top module was named with `-s sar_ctrl`, because all unused kit cells are root modules too and ngspice's d_cosim takes the first root. The netlist has no timescale of its own, so `make cosim` puts `timescale 1ns / 10ps` ahead of it.
- Piping iverilog into `head` killed it with SIGPIPE and left no program. Its stderr now goes to a log.
