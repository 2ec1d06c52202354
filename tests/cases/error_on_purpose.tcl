aca::rstring -name broken -units 12 -row 8
