#!/bin/sh
echo "Error: the fake simulator refuses every deck"
exit 1
