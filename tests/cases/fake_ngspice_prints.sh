#!/bin/sh
cat "$FAKE_NGSPICE_LOG"
exit 0
