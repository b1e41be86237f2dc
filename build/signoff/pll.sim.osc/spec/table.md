| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the 16 bands over the pump's control window | at most 3900 |  | MHz |  |  |  | not measured |
| highest frequency of the 16 bands over the pump's control window | at least 4100 |  | MHz |  |  |  | not measured |
| least overlap of adjacent bands, as a share of the narrower band | at least 30 |  | % |  |  |  | not measured |
