# A tcltest case that fails, so that the runner's exit status can be checked
test fails-on-purpose "one and one make three" -body {
    expr {1 + 1}
} -result 3
