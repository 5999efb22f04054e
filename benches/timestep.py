#!/usr/bin/env python3
# capmon time-step testbench


import harness


def main():
    env = harness.environment()
    cells = harness.netlist_with_c2(env, 0.0, "nominal")

    # run the nominal point at the usual and at half the maximum step
    f_usual, _, _ = harness.settled_frequency(env, "timestep_usual", cells)
    f_fine, _, _ = harness.settled_frequency(env, "timestep_fine", cells, maxstep="0.1n")

    harness.emit("f_usual_mhz", f_usual / 1e6)
    harness.emit("f_fine_mhz", f_fine / 1e6)
    harness.emit("timestep_ppm", 1e6 * abs(f_fine / f_usual - 1))


if __name__ == "__main__":
    harness.run_bench(main)
