# CPU minutes from the last line of bash's times builtin: the children's user and system time,
# written as 1m2.345s 0m0.123s
END {
  total = 0
  for (field = 1; field <= 2; field++) {
    split($field, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2]
  }
  printf "%.2f\n", total / 60
}
