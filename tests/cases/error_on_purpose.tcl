# A recipe that fails: the batch entry must turn this into exit status 1
aca::rstring -name broken -units 12 -row 8
