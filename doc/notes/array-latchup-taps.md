# Latch-up distance in the PMOS array

## What failed

With n-taps only in a ring around the n-well, Magic DRC flagged the middle columns of the unit array under LU.3 (p-diffusion more than 15 um from an n-tap), 121 errors. The well was then about 55 um wide, so its middle lay some 27 um from the ring.

## Cause

The ring alone cannot serve a well wider than about 30 um.

## Fix

An n-tap strip now runs in every column gap of the unit array, with a further strip between the units and the cascode rows. The column pitch grew from 5.2 to 6.2 um. Every unit now has the same tap strip on both sides, which keeps the array regular, and the VDD track of each row lands on every strip.
