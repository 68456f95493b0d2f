| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| One photon (3000 e) moves the output (transistors, every corner) | at least 2 | 2.747 | mV | ss_hot | 2.747 | 4.4565 | met on the schematic |
| ENC stretch, .noise estimate weighted by the filter's weighting function | at most 150 | 279.55 | e | ss_hot | 279.55 | 279.55 | missed on the schematic (stretch) |
| Code step up to 4 photons (model) | at most 0.5 |  | photon |  |  |  | not measured |
| Sequencer routed by the stock flow: violations | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
