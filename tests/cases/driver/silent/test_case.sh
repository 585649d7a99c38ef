#!/usr/bin/env bash
# Silent case
exit 0
