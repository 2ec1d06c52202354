test fails-on-purpose "one and one make three" -body {
    expr {1 + 1}
} -result 3
