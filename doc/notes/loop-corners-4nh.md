# Two-run form on the 4 nH QVCO

The two-run form was developed on the 2 nH QVCO. Its first run on the 4 nH QVCO (the CI run of
the merged tree, `signoff run` on a clean clone) gave these figures:

| corner | settling run | ten transistor cycles |
|---|---|---|
| ss_hot | 799 ps start, 0.50 ps spread | ratio 32.0007, correction −10.7 %, agreement 38.4 % |
| ss_cold | 799 ps start, 0.32 ps spread | not run: the dividers do not toggle after release |
| ff_cold | 799 ps start, 0.11 ps spread | not run: the release run left vtune at 0.9648 V, 6.1 mV from the settled 0.9587 V |

At ss_hot the edge error grew over the ten cycles instead of shrinking (the 2 nH QVCO removed
10.5 % there). At ff_cold the release run's trim of the preset vtune did not land within the
5 mV that the bench allows, so the bench stopped and signoff recorded none of that corner's
figures. Neither cause has been looked into yet. The rows stay in `signoff/pending` with
these figures, and the next step is to rerun the release run at ff_cold with a second trim
step and to print the ss_hot cycle errors next to the model's.

## Later

The cause was the divide-by-2's converter to CMOS levels, not the swing, and it is mended
(div-ss-cold-comparator.md). Bench `loop` at ss_cold on the merged tree now locks and meets
its rows (ratio 31.9951, 54.1 % of the step removed).
