#!/usr/bin/env bash
# Passing case
echo "PASS first"
echo "PASS second"
