#!/usr/bin/env bash
# Failing case
echo "PASS first"
echo "FAIL second: 2 against 1"
exit 1
