#!/bin/sh
echo "Error: unknown subckt: sg13_hv_nmos"
exit 0
