aca::dacrow -name dacrow -row 0 -wn 4 -wp 8 -lp 0.35
aca::write_gds dacrow
