# datasheet: table cells read as markup

- Failed: in the generated results, an empty cell written as "-" became a nested bullet list in the rendered
  table, and docutils took a unit of "%" alone in its cell for a possible title overline.
- Cause: whipcord/datasheet.py escaped the markup characters inside free text (\ * ` | and a trailing _) but wrote a
  cell of punctuation alone as it was.
- Fix: a cell of punctuation alone gets a leading backslash, and an empty cell is written as an escaped dash. The
  datasheet with its includes was then rendered by docutils at its lowest halt level without a message.
