# The last value that a bench printed under a name, as "name = value", for the scripts that judge
# a bench's output: printed_number NAME FILE gives a number and printed_flag NAME FILE a 0 or 1,
# and each gives nothing where the line is missing or garbled.
printed_number() {
  sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\([eE][-+]\{0,1\}[0-9]*\)\{0,1\}\)\$/\1/p" "$2" | tail -n 1
}
printed_flag() {
  sed -n "s/^$1 = \([01]\)\$/\1/p" "$2" | tail -n 1
}
