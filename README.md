# acatap

acatap is a Magic Tcl layout library for SKY130 1.8 V devices, and the blocks built from it.
Every layout and netlist is painted by the project's own Tcl in Magic 8.3, from parameters.
No kit PCell or macro is called, and Magic recognises the devices from the painted layers.

The first release holds two blocks:

- dac8, an 8-bit resistor-string DAC whose mixed array and tree decoder puts two neighbouring
  taps on REF0 and REF1;
- rom16x8, a 16-word by 8-bit contact-programmed NOR ROM with its read path.

Today the library draws the unit poly resistor, the guard ring, the folded resistor string,
the transmission gate, the decoder's array stage, its trees and its predecoder, and dac8
whole. The block `rstring256` is dac8's string alone, and `dacrow` is one row of it with its
18 switches and its decoder row; each is signed off on its own. `aca::sizing` counts the
switches of array and tree decoders, by formula and from a generated netlist. rom16x8 is not
built yet.

dac8 is built by blocks/dac8.tcl from three calls and a table of the decoder's switches,
`$switches`, which gives each stage's n width, p width and p length in every group of eight
rows (a width of 0 leaves that device out):

    aca::rstring -name dac8_string -units 256 -device res_high_po_5p73 -length 1.5 -gap 1.38 -dummies 2 -ring ptap
    aca::decoder -name dac8_decoder -array 3 -tree 3 -tree 2 -design $switches -length 1.5
    aca::dac -name dac8 -string dac8_string -decoder dac8_decoder

Without `-design`, `aca::decoder` draws every array switch at `-wn`, `-wp` and `-lp` and the
trees at `-tree_wn` and `-tree_wp`, with p length `-tree_lp` below the top group and `-top_lp`
in it and in the 2-bit tree.

`aca::decoder` builds only `-array 3`, alone or with `-tree 3 -tree 2` in that order, and the
trees need all 32 rows. doc/dac8_layout.rst describes the layout.

## Set-up and use

The tools are magic, netgen, ngspice and klayout, the sky130A kit under `$PDK_ROOT`, make,
Python 3 with pytest 9.2.0, numpy 2.4.6 and spicelib 1.6.4, and `signoff`, the sign-off
command that this project needs. spicelib reads ngspice's raw files, ASCII or binary, and
measure/rawfile.py adds the project's checks around it: a missing file or vector, a plot
that is not the one expected, a vector of the wrong length and a value that is not finite
each fail with the file and vector named. The benches write binary raw files.
It judges DRC, LVS, extraction and every row of the specification on the extracted
netlists. Only a run whose last line is `SIGNOFF PASS` is signed off.

On a fresh machine these two commands do all the set-up and the work:

    bash .ci/run        # installs what is missing, builds every block, tests, signs off each one
    make test           # the tests alone

While working:

    make rstring256     # build/gds, build/mag and build/netlist from blocks/rstring256.tcl
    make dac8           # the same for dac8, and build/lef/dac8.lef
    python3 -m measure.function build/netlist/dac8.spice dac8
                        # every code's two taps on REF0 and REF1, walked on the written netlist
    make edges          # dac8's predecoder lines into their measured loads, five corners
    make dc             # dac8's dc bench in full, every code at the five corners, outside CI,
                        # with its report benches/dc/full_report.csv (doc/dac8_dc.rst)
    make dc-short       # CI's short dc deck and its code list from that report
    make check-dc-report
                        # the report against the netlist just extracted and the short form's codes
    make check-dc-bound # after signoff run signoff/dac8.toml: the short form reads no better
                        # than the full form at any corner
    make mc SEEDS=400 SEED=1
                        # the dc bench's mismatch samples at tt, with a report of the worst
    make mc-taps SEEDS=400 SEED=1
                        # the same samples' 257 taps at one operating point (doc/dac8_mc.rst)
    make dc-probe PROBE="codes=16 netlist=parks"
                        # one setting of the dc sweep's convergence study, after make dc
    make ladder         # the ladder model on dac8's rc and c extractions, five corners
    make settle-decks   # each corner's slowest settle target and the full-form settle decks
    make settle         # dac8's settle bench in full, five corners and six crossings, outside
                        # CI, with its report benches/settle/full_report.csv (doc/dac8_settling.rst)
    make settle-short   # CI's short settle deck from that report
    make check-guardring
                        # the p-tap ring around the string of rstring256 and dac8, on the
                        # built layout (doc/dac8_layout.rst, "Guard ring")
    make crossings      # dac8's dc, step and power-up benches at the six crossings, outside CI,
                        # with its report benches/crossings/report.csv (doc/crossings.rst)
    make signoff        # signoff run on every configuration under signoff/
    make recipe RECIPE=path/to/script.tcl
    make study          # the decoder study: dac8's schematic model at every corner and crossing

The decoder study (doc/decoder_study.rst) draws every switch in four fingers with the wiring
of dac8's C extraction, as dac8 is laid out (build/extracted/dac8_study_caps.txt, which make
writes from the built layout); `STUDY_CAPS= STUDY_SIZES=fingers=1`
gives the first study's model with estimated wiring, which `make study-ci` runs. A settle
deck costs about five times as much on the layout model: the step 0 to 127 at ss_lv (one
park, 1.25 us) took 15 minutes of one core on 2026-12-24, against 3 minutes with one device a
switch. `make study-settle STUDY_SIZES="array_wn=4 array_wp=8" STUDY_TRANSITIONS="0 128"` runs
one sizing at ss_lv.

Every Magic run is `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
acatap.tcl RECIPE.tcl`. acatap.tcl loads the library and runs the recipes inside one catch, so an
error exits 1. Magic alone exits 0 after an error in a sourced script.

## Folders

| folder | contents |
|---|---|
| acatap.tcl | loads lib/ into namespace aca and runs recipes in batch |
| lib/ | the aca:: commands and the rule table |
| lib/leaf/ | the leaf cells, one file a cell |
| blocks/ | the recipes of the blocks |
| benches/ | ngspice decks |
| measure/ | Python that turns simulator output into figures |
| checks/ | the project's own layout checks, run in Magic |
| signoff/ | a configuration for each block, the locked limits and corners, and `pending` |
| views/ | committed LEF and behavioural Verilog (none yet) |
| doc/ | datasheets and design notes |
| tests/ | pytest and tcltest cases; tests/cases/ holds the project's own inputs |

`signoff/pending` lists every item of the specification that is not built or not met yet.
CI prints it on every run.

A test case that fails stays in as a listed miss: it is marked `xfail` with `strict=True`
and a reason that starts with "listed miss", so `make test` prints it on every run and fails
once the case starts to pass. Today the misses are four inputs that spicelib 1.6.4 reads
without an error (tests/test_rawfile.py): variables listed out of their index order, ASCII
values under a `Binary:` line, bytes after the last binary point, and text right after an
ASCII plot's last point, on which spicelib does not return. ngspice writes none of these.

dac8 is signed off on Magic's C extraction, which has every device and the wiring
capacitance but no wire resistance. `signoff/dac8_rc.toml` serves `make ladder`, which CI
runs: the ladder model reads the string from the rc and the c extraction, and the two must give
INL and DNL within 0.05 LSB of each other.

dac8's settle bench runs in CI in a short form (`benches/dac8_settle.sp`, in
`signoff/dac8.toml`): the steps through the most tree branches and each corner's slowest step
in the last full-form report, each held 300 ns. `signoff/dac8_settle.toml` holds the full form,
one deck a corner, for `make settle`; CI validates it.

dac8's dc bench runs in CI in a short form too (`benches/dac8_dc_short.sp`, in
`signoff/dac8.toml`): 38 codes of one sweep with the 257 tap nets saved at each, at the five
corners and for the 40 mismatch samples. Every reading of the full form that it does not sweep
is bounded from its tap net and the sweep's range of decoder error, and `make check-dc-bound`
fails when the short form reads any figure better than the full form's report. `signoff/dac8_dc.toml` holds the full form, every code, for
`make dc` and `make mc`; CI validates it. `signoff/dac8_cell.toml` holds the layout, schematic
and solver options that both configurations include.
