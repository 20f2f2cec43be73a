# Pump bench: operating point of a mismatch seed did not converge

## 1. Seen

A mismatch seed at ff failed its DC operating point (gmin and source stepping both failed, with trouble on a bias node). The script read a stale output file and printed a mismatch of 4·10⁴ %.

## 2. Cause

The bias block, the replica loop and the PFD latches give the operating point several feedback loops, and a seed moves it far enough from the nominal that Newton iterations from zero no longer converge.

## 3. Fix

The bench sets a .nodeset for every node of a seed run from the nominal operating point of the same corner and state. Every deck now writes its data under its own name, and the script stops on any ngspice error, so a failed run can't pass a stale file on.
