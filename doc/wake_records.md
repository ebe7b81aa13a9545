# Wake records

Five frames of the real-number model at each corner's own supply: a power-on reset, then en high for 30 us at 10 uA and powered down for 40 us with no load, the clock stopping 16 cycles after en falls. The sequencer in the model is the RTL itself. The parameters come from the model bench at each corner. vout at ready is the mean over the clock cycle before ready rises, and the settled level the mean over the last 2 us of the frame. The dark current is the model's supply current over the last 4 us of the powered-down time, and the frame energy is taken from en rising to the next en.

Made by `make wake-records` at commit 99d32f4.

| Corner | Frame | ready from en | vout at ready | Settled vout | Difference | vout powered down | Dark current | Frame energy |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 17.502 us | 3.5391 V | 3.5391 V | -0.00 mV | 1.8000 V | 0.286 nA | 1.831 nJ |
| tt | 2 | 17.502 us | 3.5391 V | 3.5391 V | -0.00 mV | 1.8000 V | 0.286 nA | 1.831 nJ |
| tt | 3 | 17.502 us | 3.5391 V | 3.5391 V | -0.00 mV | 1.8000 V | 0.286 nA | 1.831 nJ |
| tt | 4 | 17.502 us | 3.5391 V | 3.5391 V | -0.00 mV | 1.8000 V | 0.286 nA | 1.831 nJ |
| tt | 5 | 17.502 us | 3.5391 V | 3.5391 V | -0.00 mV | 1.8000 V | 0.286 nA | 1.831 nJ |
| slow | 1 | 17.502 us | 3.3641 V | 3.3641 V | -0.00 mV | 1.7100 V | 0.225 nA | 1.699 nJ |
| slow | 2 | 17.502 us | 3.3641 V | 3.3641 V | -0.00 mV | 1.7100 V | 0.225 nA | 1.699 nJ |
| slow | 3 | 17.502 us | 3.3641 V | 3.3641 V | -0.00 mV | 1.7100 V | 0.225 nA | 1.699 nJ |
| slow | 4 | 17.502 us | 3.3641 V | 3.3641 V | -0.00 mV | 1.7100 V | 0.225 nA | 1.699 nJ |
| slow | 5 | 17.502 us | 3.3641 V | 3.3641 V | -0.00 mV | 1.7100 V | 0.225 nA | 1.699 nJ |
| fast | 1 | 17.502 us | 3.7105 V | 3.7105 V | -0.00 mV | 1.8900 V | 3.267 nA | 1.993 nJ |
| fast | 2 | 17.502 us | 3.7105 V | 3.7105 V | -0.00 mV | 1.8900 V | 3.267 nA | 1.993 nJ |
| fast | 3 | 17.502 us | 3.7105 V | 3.7105 V | -0.00 mV | 1.8900 V | 3.267 nA | 1.993 nJ |
| fast | 4 | 17.502 us | 3.7105 V | 3.7105 V | -0.00 mV | 1.8900 V | 3.267 nA | 1.993 nJ |
| fast | 5 | 17.502 us | 3.7105 V | 3.7105 V | -0.00 mV | 1.8900 V | 3.267 nA | 1.993 nJ |
