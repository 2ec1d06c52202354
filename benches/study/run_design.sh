#!/usr/bin/env bash
# One design of the decoder study on the layout model: settling steps at the named corners
# and the dc readings, one ngspice thread a deck, one folder a deck set.
#
#   run_design.sh DESIGN OUT "CORNERS" "FROM TO FROM TO ..." [DC_CORNERS [DC_CODES]]
#
# The steps are cut into chunks of STUDY_CHUNK (default 3) so that the runs spread over the
# cores; each chunk is its own chained transient with its own parks. Settings of
# gen_study.tcl go in STUDY_SIZES. The wiring is the layout's, from STUDY_CAPS (default
# build/extracted/dac8_study_caps.txt, made by `make build/extracted/dac8_study_caps.txt`);
# STUDY_CAPS= (set and empty) takes the first study's estimates. OUT/caps.txt says which.
# The reports are OUT/settle.csv and OUT/dc.csv.
set -euo pipefail

if [ $# -lt 4 ]; then
    echo "usage: run_design.sh DESIGN OUT CORNERS STEPS [DC_CORNERS [DC_CODES]]" >&2
    exit 2
fi
design=$1
out=$2
corners=$3
read -r -a steps <<< "$4"
dc_corners=${5:-}
dc_codes=${6:-0 1 63 64 126 127 128 129 191 192 247 248 254 255}
chunk=${STUDY_CHUNK:-3}
jobs=${JOBS:-$(nproc)}
here=$(cd "$(dirname "$0")" && pwd)
python=${PYTHON:-python3}
export STUDY_CAPS=${STUDY_CAPS-$here/../../build/extracted/dac8_study_caps.txt}

if [ ! -f "$design" ]; then
    echo "run_design: no design table $design" >&2
    exit 2
fi
if [ $(( ${#steps[@]} % 2 )) -ne 0 ] || [ ${#steps[@]} -eq 0 ]; then
    echo "run_design: the steps are not pairs of codes" >&2
    exit 2
fi
rm -rf "$out"
mkdir -p "$out"
cp "$design" "$out/design.txt"
if [ -n "$STUDY_CAPS" ]; then
    if [ ! -f "$STUDY_CAPS" ]; then
        echo "run_design: no capacitance file $STUDY_CAPS" >&2
        exit 2
    fi
    head -n 1 "$STUDY_CAPS" > "$out/caps.txt"
else
    echo "the first study's estimates (4 fF a tap, 15 fF a node)" > "$out/caps.txt"
fi

# decks: one folder a chunk of steps, and one for dc
decks=()
index=0
for ((start = 0; start < ${#steps[@]}; start += 2 * chunk)); do
    folder=$out/steps_$index
    STUDY_DESIGN=$design STUDY_TRANSITIONS="${steps[*]:start:2 * chunk}" \
        tclsh "$here/gen_study.tcl" "$folder" ${STUDY_SIZES:-} > /dev/null
    for corner in $corners; do
        decks+=("$folder/settle_$corner.sp")
    done
    index=$((index + 1))
done
if [ -n "$dc_corners" ]; then
    STUDY_DESIGN=$design STUDY_DC_CODES="$dc_codes" tclsh "$here/gen_study.tcl" "$out/dc" ${STUDY_SIZES:-} > /dev/null
    for corner in $dc_corners; do
        decks+=("$out/dc/dc_$corner.sp")
    done
fi

printf '%s\n' "${decks[@]}" | xargs -P "$jobs" -I{} sh -c \
    'cd "$(dirname {})" && OMP_NUM_THREADS=1 ngspice -b "$(basename {})" > "$(basename {} .sp).log" 2>&1'

# reports; a deck that did not finish fails its reader
status=0
{
    echo "corner,transition,ref0_ns,ref1_ns,ref0_offset_lsb,ref1_offset_lsb"
    for ((i = 0; i < index; i++)); do
        "$python" -m measure.study "$out/steps_$i" --settle $corners | tail -n +2 || status=1
    done
} > "$out/settle.csv"
if [ -n "$dc_corners" ]; then
    STUDY_DC_CODES="$dc_codes" "$python" -m measure.study "$out/dc" --dc $dc_corners > "$out/dc.csv" || status=1
fi
exit $status
