| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 7.0 GHz reached with the fine code in the middle half of its span, on the band that the search and re-centring end on (loaded ring, transistors) | at least 0.25, at most 0.75 |  | of span |  |  |  | not measured |
| 8.0 GHz reached with the fine code in the middle half of its span, on the band that the search and re-centring end on (loaded ring, transistors) | at least 0.25, at most 0.75 |  | of span |  |  |  | not measured |
