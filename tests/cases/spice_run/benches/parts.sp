* parts of the test case
