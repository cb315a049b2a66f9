#!/bin/sh
# The first vector, the arc's input, rises at 0.1 ns; every other vector stays at 0
awk '$1 == "wrdata" {
  rest = ""
  for (n = 4; n <= NF; n++) rest = rest " 0"
  print "0 0" rest > $2
  print "1e-10 0" rest > $2
  print "1.5e-10 1.2" rest > $2
  print "1e-06 1.2" rest > $2
  close($2)
}' deck.sp
