#!/bin/sh
# Build mash_cosim.vvp (rtl/mash111.sv under tb/mash_cosim.sv) for ngspice's d_cosim, in DIR.
# Usage: tb/build_mash_cosim.sh DIR [N_INT F]
# N_INT and F, when given, become the top's parameters; plusargs "+nint=.." "+frac=.." in the
# deck's sim_args override them at run time. ngspice must then run with DIR as its folder
# (sim_args=["mash_cosim.vvp" ...] is looked up there).
set -e
here=$(cd "$(dirname "$0")/.." && pwd)
dir=${1:?usage: build_mash_cosim.sh DIR [N_INT F]}
mkdir -p "$dir"
params=""
if [ $# -ge 3 ]; then
    params="-P mash_cosim.NINT=$2 -P mash_cosim.FRAC=$3"
fi
iverilog -g2012 -s mash_cosim $params -o "$dir/mash_cosim.vvp" \
    "$here/rtl/mash111.sv" "$here/tb/mash_cosim.sv"
