# Load sweep

Mean output, ripple and efficiency of the real-number model from 1 to 40 uA at each corner's own supply, with three points of the transistors (lift_analog with the extracted lift_core, sequencer outputs driven as in READY) at tt. The model's parameters come from the model bench at each corner. Efficiency leaves out the sequencer, which neither the model's overhead nor the transistor points contain.

Made by `make load-sweep` at commit 99d32f4.

![Mean output and efficiency against load](load_sweep.png)

## Model against transistors at tt

| Load | Model vout | Transistor vout | Difference | Model ripple | Transistor ripple | Model efficiency | Transistor efficiency |
|---|---|---|---|---|---|---|---|
| 2 uA | 3.5840 V | 3.5835 V | +0.5 mV | 3.0 mV | 4.1 mV | 32.39 % | 32.02 % |
| 10 uA | 3.5391 V | 3.5388 V | +0.3 mV | 14.8 mV | 15.6 mV | 69.49 % | 69.33 % |
| 40 uA | 3.3711 V | 3.3702 V | +0.8 mV | 59.3 mV | 58.4 mV | 84.84 % | 84.92 % |

The model bench's own comparison at 10 uA gave 0.335 mV at tt, 0.261 mV at slow, 0.641 mV at fast in the same runs.

## Model

| Load | tt vout | slow vout | fast vout | tt ripple | slow ripple | fast ripple | tt efficiency | slow efficiency | fast efficiency |
|---|---|---|---|---|---|---|---|---|---|
| 1 uA | 3.5896 V | 3.4107 V | 3.7665 V | 1.5 mV | 1.3 mV | 1.6 mV | 19.37 % | 20.34 % | 17.69 % |
| 2 uA | 3.5840 V | 3.4055 V | 3.7602 V | 3.0 mV | 2.6 mV | 3.3 mV | 32.39 % | 33.74 % | 29.99 % |
| 5 uA | 3.5671 V | 3.3900 V | 3.7416 V | 7.4 mV | 6.4 mV | 8.2 mV | 54.16 % | 55.67 % | 51.37 % |
| 10 uA | 3.5391 V | 3.3640 V | 3.7105 V | 14.8 mV | 12.8 mV | 16.5 mV | 69.49 % | 70.75 % | 67.08 % |
| 15 uA | 3.5111 V | 3.3381 V | 3.6794 V | 22.2 mV | 19.2 mV | 24.7 mV | 76.41 % | 77.45 % | 74.37 % |
| 20 uA | 3.4831 V | 3.3122 V | 3.6483 V | 29.6 mV | 25.6 mV | 33.0 mV | 80.14 % | 81.03 % | 78.36 % |
| 25 uA | 3.4551 V | 3.2863 V | 3.6172 V | 37.1 mV | 32.0 mV | 41.2 mV | 82.32 % | 83.11 % | 80.73 % |
| 30 uA | 3.4271 V | 3.2604 V | 3.5861 V | 44.5 mV | 38.4 mV | 49.5 mV | 83.64 % | 84.36 % | 82.18 % |
| 35 uA | 3.3991 V | 3.2344 V | 3.5551 V | 51.9 mV | 44.8 mV | 57.7 mV | 84.42 % | 85.09 % | 83.05 % |
| 40 uA | 3.3711 V | 3.2085 V | 3.5240 V | 59.3 mV | 51.2 mV | 66.0 mV | 84.84 % | 85.48 % | 83.55 % |

## Parameters

| Corner | VDD | Open level | Output resistance | Overhead | Ripple capacitance |
|---|---|---|---|---|---|
| tt | 1.80 V | 3.5952 V | 5599 Ohm | 8.294 uA | 168.0 pF |
| slow | 1.71 V | 3.4159 V | 5182 Ohm | 7.806 uA | 194.5 pF |
| fast | 1.89 V | 3.7727 V | 6214 Ohm | 9.268 uA | 151.0 pF |
