#!/usr/bin/env bash
# Crashing case
echo "PASS first"
exit 3
