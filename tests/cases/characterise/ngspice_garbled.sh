#!/bin/sh
awk '$1 == "wrdata" {
  print "0 garbled" > $2
  print "1e-09 garbled" > $2
  close($2)
}' deck.sp
