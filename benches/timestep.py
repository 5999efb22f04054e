#!/usr/bin/env python3
# capmon time-step testbench


import harness


def main():
    env = harness.environment()
    cells = harness.netlist_with_c2(env, 0.0, "nominal")

    # run the nominal point at the usual and at half the maximum step
    [(f_usual, _)] = harness.sweep(env, "timestep_usual", cells, [0.0])
    [(f_fine, _)] = harness.sweep(env, "timestep_fine", cells, [0.0], maxstep="0.1n")

    harness.emit("f_usual_mhz", f_usual / 1e6)
    harness.emit("f_fine_mhz", f_fine / 1e6)
    harness.emit("timestep_ppm", 1e6 * abs(f_fine / f_usual - 1))


if __name__ == "__main__":
    harness.run_bench(main)
