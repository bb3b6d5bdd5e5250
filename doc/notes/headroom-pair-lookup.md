# Headroom figures on a miswired amplifier

## What failed

The first cut of the `dc` bench's headroom figures found each amplifier's input pair by its gates (`vdn_ref` and `vd_feed` for the feed loop). On the planted sense-node fault, whose patch moves the feed's sense gate to `vgp`, the post found no device on `vd_feed` and exited 1. Every `dc` figure of the patched copy was then void, so `error_up` gave no value at any corner and signoff counted the fault as not caught (`signoff run signoff/corners.toml`, faults check).

## Cause

A slip in the wiring of a gate is exactly what the error rows must judge, and the headroom lookup turned it into a crash before they could.

## Fix

`alertbias/headroom.py` finds a pair as the devices of its type whose drain or source sits on the amplifier's tail and whose other diffusion is the diode or output node, the same nets that find the loads. A miswired gate no longer changes which devices are found, and a test keeps that case. The fault is caught by `error_up` at all 17 corners again (`signoff run signoff/corners.toml --only faults`).
